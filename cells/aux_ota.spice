.subckt aux_ota inp inn outp outn senp senn ib tg vdd vss

* bias from the 1 uA reference
xmb ib ib vss vss sg13_hv_nmos w=1.5u l=8u ; 1 ua diode, gm/id 5.5, l=8u sets the sinks' density
xmbt pt ib vss vss sg13_hv_nmos w=1.5u l=8u ; copy of xmb, 1 ua into xmpt
xmpt pt pt vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 5.0 at 0.51 ua/um, l=4u, pmos table
xmbp pc ib vss vss sg13_hv_nmos w=0.75u l=8u ; half of xmb, 0.5 ua into xmpc
xmpc pc pc vdd vdd sg13_hv_pmos w=0.5u l=12u ; l=12u diode, vsg 1.53 v leaves xm9 and xm10 0.17 v over vdsat at slow
xmbn nc pt vdd vdd sg13_hv_pmos w=1u l=4u ; half of xmpt, 0.53 ua into xmnc
xmnc nc nc vss vss sg13_hv_nmos w=0.5u l=20u ; l=20u diode, vgs 1.31 v holds the folding nodes near 0.5 v
xmbr vr pt vdd vdd sg13_hv_pmos w=1u l=4u ; half of xmpt, 0.53 ua into xmr1 and xmr2
xmr1 vr vr vr1 vss sg13_hv_nmos w=4u l=1u ; gm/id 21.3 at 0.13 ua/um, l=1u, nmos table
xmr2 vr1 vr1 vss vss sg13_hv_nmos w=4u l=1u ; as xmr1, the stack sets vr to 1.39 v

* input pair, 2.4 uA each
xmt tail tg vdd vdd sg13_hv_pmos w=12u l=8u ; 2.4x aux_tail's diode, 4.8 ua, gm/id 4.0, 96 um2 holds the two channels' tails 0.27% apart at one sigma
xm1 foldn inp tail vdd sg13_hv_pmos w=40u l=0.5u ; gm/id 22.6, gm 55 us, 34 ff cgg, short and wide for low noise at the gate area of 20u/1u
xm2 foldp inn tail vdd sg13_hv_pmos w=40u l=0.5u ; matches xm1

* folding sinks and cascodes
xm3 foldn ib vss vss sg13_hv_nmos w=6u l=8u ; 4x xmb, 4.3 ua, gm/id 5.5, l=8u for low flicker noise
xm4 foldp ib vss vss sg13_hv_nmos w=6u l=8u ; matches xm3
xm5 outn nc foldn vss sg13_hv_nmos w=4u l=1u ; 1.9 ua, gm/id 15.8 at 0.47 ua/um, l=1u, nmos table
xm6 outp nc foldp vss sg13_hv_nmos w=4u l=1u ; matches xm5
xm7 outn pc topn vdd sg13_hv_pmos w=4u l=1u ; gm/id 9.9 at 0.47 ua/um, l=1u, pmos table
xm8 outp pc topp vdd sg13_hv_pmos w=4u l=1u ; matches xm7
xm9 topn cm vdd vdd sg13_hv_pmos w=6u l=4u ; 3x xm13, 1.9 ua, gm/id 6.3 at 0.31 ua/um, l=4u, pmos table
xm10 topp cm vdd vdd sg13_hv_pmos w=6u l=4u ; matches xm9

* common-mode feedback, sensed on its own ports so that a bench can break the loop
xmct ct ib vss vss sg13_hv_nmos w=1.5u l=8u ; copy of xmb, 1 ua cmfb tail
xm11a sx senp ct vss sg13_hv_nmos w=2u l=1u ; gm/id 25.6 at 0.09 ua/um, l=1u, nmos table
xm11b sx senn ct vss sg13_hv_nmos w=2u l=1u ; matches xm11a
xm12 cm vr ct vss sg13_hv_nmos w=4u l=1u ; width of xm11a and xm11b together, 0.64 ua
xm13 cm cm vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 6.3 at 0.32 ua/um, l=4u, pmos table
xm14 sx sx vdd vdd sg13_hv_pmos w=2u l=4u ; matches xm13, 0.36 ua
.ends
