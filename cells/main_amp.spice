.subckt main_amp inp inn out cora corb ib vdd vss

* bias from the 1 uA reference
xmb ib ib vss vss sg13_hv_nmos w=4.5u l=2u ; 1 ua diode, gm/id 14.6, low density so the sinks' vdsat stays near 0.14 v
xmbt pt ib vss vss sg13_hv_nmos w=4.5u l=2u ; copy of xmb, 1 ua into xmpt
xmpt pt pt vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 5.0 at 0.51 ua/um, l=4u, pmos table
xmbp pc ib vss vss sg13_hv_nmos w=2.25u l=2u ; half of xmb, 0.5 ua into xmpc
xmpc pc pc vdd vdd sg13_hv_pmos w=0.5u l=10u ; l=10u diode, shares vsg of xm9 between xm9 and xm7 at every corner
xmbn nc pt vdd vdd sg13_hv_pmos w=1u l=4u ; half of xmpt, 0.57 ua into xmnc
xmnc nc nc vss vss sg13_hv_nmos w=0.8u l=8u ; vgs 0.96 v puts the folding nodes midway between the sinks' vdsat and o1

* input pair, 5 uA each
xmt tail pt vdd vdd sg13_hv_pmos w=20u l=4u ; 10x xmpt, 9.9 ua tail
xm1 cora inn tail vdd sg13_hv_pmos w=30u l=1u ; gm/id 14.1 at 0.17 ua/um, l=1u, pmos table, gm 71 us
xm2 corb inp tail vdd sg13_hv_pmos w=30u l=1u ; matches xm1

* folding sinks, cascodes and wide-swing mirror
* o1 sits one vgs of xm11 above vss, so the sinks and the cascodes run near weak inversion to fit below it
xm3 cora ib vss vss sg13_hv_nmos w=40u l=2u ; 9x xmb, 8.4 ua, gm/id 14.8 at 0.21 ua/um, l=2u
xm4 corb ib vss vss sg13_hv_nmos w=40u l=2u ; matches xm3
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
xpdn hold ib vss vss sg13_hv_nmos w=4.5u l=2u ; copy of xmb, 1 ua pulls hold low while the bias runs
xpdu hold vss vdd vdd sg13_hv_pmos w=0.3u l=100u ; always on, 0.3 ua, lifts hold to vdd once ib has gone
xpdo o1 hold vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum length, holds xm11's gate at vss
.ends
