.subckt main_amp inp inn out cora corb ib vdd vss

* bias from the 1 uA reference
xmb ib ib vss vss sg13_hv_nmos w=9u l=4u ; 1 ua diode, gm/id 14.3, low density so the sinks' vdsat stays near 0.14 v, l of the sinks
xmbt pt ib vss vss sg13_hv_nmos w=9u l=4u ; copy of xmb, 1 ua into xmpt
xmpt pt pt vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 5.0 at 0.51 ua/um, l=4u, pmos table
xmbp pc ib vss vss sg13_hv_nmos w=4.5u l=4u ; half of xmb, 0.5 ua into xmpc
xmpc pc pc vdd vdd sg13_hv_pmos w=0.5u l=10u ; l=10u diode, shares vsg of xm9 between xm9 and xm7 at every corner
xmbn nc pt vdd vdd sg13_hv_pmos w=1u l=4u ; half of xmpt, 0.57 ua into xmnc
xmnc nc nc vss vss sg13_hv_nmos w=0.7u l=8u ; vgs 0.97 v puts the folding nodes midway between the sinks' vdsat and o1

* input pair, 5 uA each
xmt tail pt vdd vdd sg13_hv_pmos w=20u l=4u ; 10x xmpt, 9.9 ua tail
xm1 cora inn tail vdd sg13_hv_pmos w=60u l=2u ; gm/id 13.9 at 0.08 ua/um, gm 70 us, 120 um2 for flicker noise
xm2 corb inp tail vdd sg13_hv_pmos w=60u l=2u ; matches xm1

* folding sinks, cascodes and wide-swing mirror
* o1 sits one vgs of xm11 above vss, so the sinks and the cascodes run near weak inversion to fit below it.
* budget at slow, vcm 1.0 v: o1 0.78 v, folding nodes 0.24 v over sinks' vdsat 0.11 v (133 mv);
* at fast: o1 0.63 v, folding nodes 0.37 v, xm6 0.27 v over vdsat 0.14 v (127 mv). nc moves both
* ends at once, so the sinks' density is held and their flicker noise is cut by area alone.
xm3 cora ib vss vss sg13_hv_nmos w=80u l=4u ; 9x xmb, 8.4 ua, gm/id 14.4 at 0.1 ua/um, 320 um2, the largest flicker source
xm4 corb ib vss vss sg13_hv_nmos w=80u l=4u ; matches xm3
xm5 da nc cora vss sg13_hv_nmos w=32u l=1u ; 2.1 ua, gm/id 24.6 at 0.07 ua/um, l=1u, vdsat 0.11 v
xm6 o1 nc corb vss sg13_hv_nmos w=32u l=1u ; matches xm5
xm7 da pc ta vdd sg13_hv_pmos w=12u l=1u ; gm/id 13.9 at 0.18 ua/um, l=1u, pmos table
xm8 o1 pc tb vdd sg13_hv_pmos w=12u l=1u ; matches xm7
xm9 ta da vdd vdd sg13_hv_pmos w=4u l=4u ; gm/id 4.9 at 0.53 ua/um, l=4u, pmos table
xm10 tb da vdd vdd sg13_hv_pmos w=4u l=4u ; matches xm9

* output stage, 25 uA
xm11 out o1 vss vss sg13_hv_nmos w=40u l=1u ; gm/id 13.4 at 0.66 ua/um, l=1u, gm 354 us, narrow enough to lift o1 to 0.71 v
xm12 out pt vdd vdd sg13_hv_pmos w=50u l=4u ; 25x xmpt, 25 ua

* miller compensation with nulling resistor
xcc o1 nz cap_cmim w=66u l=66u ; 6.54 pf
xrz nz out vss rppd w=1u l=20u b=0 ; 5.3 kohm, above 1/gm of xm11 (2.8 kohm) so the zero is in the left half-plane

* power-down hold, sensed from the reference current because the cell has no enable.
* xm12 is off without a pull of its own, since xmpt then carries no current. a pull on pt
* beside the one on o1 left the operating point unsolved at some corners.
xpdn hold ib vss vss sg13_hv_nmos w=9u l=4u ; copy of xmb, 1 ua pulls hold low while the bias runs
xpdu hold vss vdd vdd sg13_hv_pmos w=0.3u l=100u ; always on, 0.3 ua, lifts hold to vdd once ib has gone
xpdo o1 hold vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum length, holds xm11's gate at vss

* estimated wire loads, 0.22 ff/um as the drawn core's extracted nets
xw1 o1 vss cparasitic c=22f ; 100 um of metal2 to xcc, xm11, xm6 and xm8
xw2 da vss cparasitic c=13f ; 60 um of metal2
xw3 ta vss cparasitic c=4f ; 20 um of metal1
xw4 tb vss cparasitic c=4f ; 20 um of metal1
xw5 tail vss cparasitic c=18f ; 80 um of metal2 across the pair
xw6 nz vss cparasitic c=9f ; 40 um of metal2
xw7 pt vss cparasitic c=33f ; 150 um of metal2 to xmt, xm12 and xmbn
xw8 pc vss cparasitic c=22f ; 100 um of metal2
xw9 nc vss cparasitic c=18f ; 80 um of metal2
xw10 hold vss cparasitic c=4f ; 20 um of metal1
.ends
