.subckt integrator inp inn outp outn capp capn senp senn rst ib vdd vss

* bias from the 1 uA reference
xmb ib ib vss vss sg13_hv_nmos w=1u l=4u ; 1 ua diode, gm/id 6.4 at 1 ua/um, l=4u, nmos table
xmbt pt ib vss vss sg13_hv_nmos w=1u l=4u ; copy of xmb, 1 ua into xmpt
xmpt pt pt vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 5.0 at 0.51 ua/um, l=4u, pmos table
xmbp pc ib vss vss sg13_hv_nmos w=0.5u l=4u ; half of xmb, 0.55 ua into xmpc
xmpc pc pc vdd vdd sg13_hv_pmos w=0.5u l=8u ; l=8u diode, vsg 1.42 v biases the pmos cascodes
xmbn nc pt vdd vdd sg13_hv_pmos w=1u l=4u ; half of xmpt, 0.54 ua into xmnc
xmnc nc nc vss vss sg13_hv_nmos w=0.5u l=11u ; l=11u diode lifts the cascode gates, so xm9 and xm10 keep 0.15 v over vdsat at slow
xmbr vr pt vdd vdd sg13_hv_pmos w=1u l=4u ; half of xmpt, 0.54 ua into xmr1 and xmr2
xmr1 vr vr vr1 vss sg13_hv_nmos w=4u l=1u ; gm/id 21.3 at 0.13 ua/um, l=1u, nmos table
xmr2 vr1 vr1 vss vss sg13_hv_nmos w=4u l=1u ; as xmr1, the stack sets vr to 1.39 v

* input pair, 2.5 uA each
xmt tail ib vss vss sg13_hv_nmos w=5u l=4u ; 5x xmb, 5.2 ua tail
xm1 foldn inp tail vss sg13_hv_nmos w=12u l=1u ; gm/id 19.3 at 0.22 ua/um, l=1u, nmos table, gm 52 us
xm2 foldp inn tail vss sg13_hv_nmos w=12u l=1u ; matches xm1

* folding sources and cascodes
xm3 foldn pt vdd vdd sg13_hv_pmos w=8u l=4u ; 4x xmpt, 4.0 ua, gm/id 5.1 at 0.5 ua/um, l=4u, pmos table
xm4 foldp pt vdd vdd sg13_hv_pmos w=8u l=4u ; matches xm3
xm5 outn pc foldn vdd sg13_hv_pmos w=4u l=1u ; 1.4 ua, gm/id 11.1 at 0.34 ua/um, l=1u, pmos table
xm6 outp pc foldp vdd sg13_hv_pmos w=4u l=1u ; matches xm5
xm7 outn nc botn vss sg13_hv_nmos w=4u l=1u ; gm/id 17.0 at 0.34 ua/um, l=1u, nmos table
xm8 outp nc botp vss sg13_hv_nmos w=4u l=1u ; matches xm7
xm9 botn cm vss vss sg13_hv_nmos w=3u l=4u ; 3x xm16, 1.4 ua, gm/id 8.7 at 0.45 ua/um, l=4u, nmos table
xm10 botp cm vss vss sg13_hv_nmos w=3u l=4u ; matches xm9

* common-mode feedback, sensed on its own ports so that a bench can break the loop
xmct ct ib vss vss sg13_hv_nmos w=1u l=4u ; copy of xmb, 1 ua cmfb tail
xm11a sx senp ct vss sg13_hv_nmos w=2u l=1u ; gm/id 22.6 at 0.11 ua/um, l=1u, nmos table
xm11b sx senn ct vss sg13_hv_nmos w=2u l=1u ; matches xm11a
xm12 sy vr ct vss sg13_hv_nmos w=4u l=1u ; width of xm11a and xm11b together, 0.55 ua
xm13 sx sx vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 7.3 at 0.22 ua/um, l=4u, pmos table
xm14 sy sy vdd vdd sg13_hv_pmos w=2u l=4u ; matches xm13, 0.55 ua
xm15 cm sx vdd vdd sg13_hv_pmos w=2u l=4u ; copy of xm13, 0.45 ua into xm16
xm16 cm cm vss vss sg13_hv_nmos w=1u l=4u ; gm/id 8.7 at 0.45 ua/um, l=4u, nmos table

* integrating capacitors, top plate on the input, far plates on their own ports
xc1 inn capp cap_cmim w=141u l=141u ; cint, 29.8 pf
xc2 inp capn cap_cmim w=141u l=141u ; matches xc1
xcl1 outp vss cap_cmim w=26u l=26u ; 1.0 pf
xcl2 outn vss cap_cmim w=26u l=26u ; matches xcl1

* reset
xsr1 outp rst outn vss sg13_hv_nmos w=1u l=0.45u ; 3.69 kohm and 3.6 fc at w=1u, switch table
xsr2 inp rst inn vss sg13_hv_nmos w=1u l=0.45u ; as xsr1

* estimated wire loads, 0.22 ff/um as the drawn core's extracted nets (metal2 tracks, metal3 stubs, typ)
* lengths follow the drawn aux_ota's nets of the same names
xw1 pt vss cparasitic c=22f ; 100 um of metal2
xw2 pc vss cparasitic c=22f ; 100 um of metal2
xw3 nc vss cparasitic c=31f ; 140 um of metal2
xw4 vr vss cparasitic c=33f ; 150 um of metal2
xw5 vr1 vss cparasitic c=4f ; 20 um of metal2
xw6 tail vss cparasitic c=40f ; 180 um of metal2
xw7 foldn vss cparasitic c=40f ; 180 um of metal2
xw8 foldp vss cparasitic c=33f ; 150 um of metal2
xw9 botn vss cparasitic c=7f ; 30 um of metal2
xw10 botp vss cparasitic c=7f ; 30 um of metal2
xw11 ct vss cparasitic c=13f ; 60 um of metal2
xw12 sx vss cparasitic c=31f ; 140 um of metal2
xw13 sy vss cparasitic c=7f ; 30 um of metal2
xw14 cm vss cparasitic c=35f ; 160 um of metal2
.ends
