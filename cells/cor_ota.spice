.subckt cor_ota inp inn outp outn ib vdd vss

* bias from the 1 uA reference
xmb ib ib vss vss sg13_hv_nmos w=1u l=4u ; 1 ua diode, gm/id 6.4 at 1 ua/um, l=4u, nmos table
xmbt pt ib vss vss sg13_hv_nmos w=1u l=4u ; copy of xmb, 1 ua into xmpt
xmpt pt pt vdd vdd sg13_hv_pmos w=2u l=4u ; gm/id 5.0 at 0.51 ua/um, l=4u, pmos table

* degenerated pair, 1 uA a side
xmta sa pt vdd vdd sg13_hv_pmos w=2u l=4u ; copy of xmpt, 1 ua
xmtb sb pt vdd vdd sg13_hv_pmos w=2u l=4u ; matches xmta
xrd sa sb vss rhigh w=0.5u l=300u b=0 ; 969 kohm, sets gm to 1.34 us differential
xm1 xa inp sa vdd sg13_hv_pmos w=8u l=2u ; gm/id 12.0 at 0.13 ua/um, l=2u, pmos table, gm 12 us
xm2 xb inn sb vdd sg13_hv_pmos w=8u l=2u ; matches xm1

* output cascodes
* gates on vss: the outputs sit near 0.3 V on the main folding nodes
xm3 outn vss xa vdd sg13_hv_pmos w=2u l=1u ; gm/id 9.5 at 0.51 ua/um, l=1u, pmos table
xm4 outp vss xb vdd sg13_hv_pmos w=2u l=1u ; matches xm3

* estimated wire loads, 0.22 ff/um as the drawn core's extracted nets (metal2 tracks, metal3 stubs, typ)
xw1 pt vss cparasitic c=9f ; 40 um of metal2
xw2 sa vss cparasitic c=9f ; 40 um of metal2, to the end of the folded xrd
xw3 sb vss cparasitic c=9f ; 40 um of metal2, to the other end of xrd
xw4 xa vss cparasitic c=3f ; 15 um of metal2
xw5 xb vss cparasitic c=3f ; 15 um of metal2
.ends
