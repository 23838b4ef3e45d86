.subckt bias vdd vss en ib_main ib_aux1 ib_aux2 ib_int ib_cor

* level shifter, en to vdd
* enw is ratioed, so en low holds the latch disabled whether or not vlogic is up
xlsw enw en vss vss sg13_hv_nmos w=1u l=0.45u ; sinks microamps at 1.08 v, slow corner, against xlsu
xlsu enw vss vdd vdd sg13_hv_pmos w=0.3u l=200u ; weak pull-up, 0.09 to 0.24 ua over the corners, drawn only while enabled
xlsna enhb en vss vss sg13_hv_nmos w=4u l=0.45u ; overpowers xlspa at 1.08 v gate drive, slow corner
xlsnb enh enw vss vss sg13_hv_nmos w=4u l=0.45u ; matches xlsna
xlspa enhb enh vdd vdd sg13_hv_pmos w=0.3u l=2u ; weak load, w/l 0.15
xlspb enh enhb vdd vdd sg13_hv_pmos w=0.3u l=2u ; matches xlspa

* beta multiplier, diode branch
xmp1 nc pg vdd vdd sg13_hv_pmos w=4u l=2u ; gm/id 9.3 at 0.25 ua/um, l=2u, pmos table, gm/gds 980 so no cascode
xmnc1 nc nc nb vss sg13_hv_nmos w=10u l=1u ; gm/id 22.7 at 0.1 ua/um, l=1u, nmos table
xmn1 nb nb vss vss sg13_hv_nmos w=20u l=1u ng=2 ; weak inversion, gm/id 25.3 at 0.05 ua/um, l=1u, nmos table

* beta multiplier, resistor branch
xmp2 pg pg vdd vdd sg13_hv_pmos w=4u l=2u ; matches xmp1
xmnc2 pg nc nd vss sg13_hv_nmos w=10u l=1u ; matches xmnc1, so xmn2 sees the vds of xmn1
xmn2 nd nb ns vss sg13_hv_nmos w=160u l=1u ng=16 ; k = 8, same 10 um fingers as xmn1, gm/id 28.6 at 0.006 ua/um, l=1u, nmos table
xr1 ns r1 vss rppd w=1u l=56u b=0 ; four of 14.4 kohm, 57.6 kohm sets 1 ua with k = 8
xr2 r1 r2 vss rppd w=1u l=56u b=0 ; as xr1
xr3 r2 r3 vss rppd w=1u l=56u b=0 ; as xr1
xr4 r3 vss vss rppd w=1u l=56u b=0 ; as xr1

* output cascode bias
xmb1 pb pb vdd vdd sg13_hv_pmos w=4u l=2u ; copy of xmp2
xmb2 pc pc pb vdd sg13_hv_pmos w=4u l=1u ; copy of the output cascodes, so each output sees the vsd of xmp2
xmncb pc nc nbc vss sg13_hv_nmos w=10u l=1u ; copy of xmnc1
xmnb nbc nb vss vss sg13_hv_nmos w=20u l=1u ng=2 ; copy of xmn1

* outputs
xmpo1 po1 pg vdd vdd sg13_hv_pmos w=4u l=2u ; copy of xmp2
xmpco1 ib_main pc po1 vdd sg13_hv_pmos w=4u l=1u ; gm/id 12.3 at 0.25 ua/um, l=1u, pmos table
xmpo2 po2 pg vdd vdd sg13_hv_pmos w=4u l=2u ; copy of xmp2
xmpco2 ib_aux1 pc po2 vdd sg13_hv_pmos w=4u l=1u ; copy of xmpco1
xmpo3 po3 pg vdd vdd sg13_hv_pmos w=4u l=2u ; copy of xmp2
xmpco3 ib_aux2 pc po3 vdd sg13_hv_pmos w=4u l=1u ; copy of xmpco1
xmpo4 po4 pg vdd vdd sg13_hv_pmos w=4u l=2u ; copy of xmp2
xmpco4 ib_int pc po4 vdd sg13_hv_pmos w=4u l=1u ; copy of xmpco1
xmpo5 po5 pg vdd vdd sg13_hv_pmos w=4u l=2u ; copy of xmp2
xmpco5 ib_cor pc po5 vdd sg13_hv_pmos w=4u l=1u ; copy of xmpco1

* start-up
* a rising enh, at enable or during a supply ramp with en high, lifts st through xcs.
* xms1 then draws current from pg into nc until xmsd discharges st, after which
* neither carries current.
xcs enh st cap_cmim w=10u l=10u ; about ten times the rest of st, so st rises to 0.9 vdd
xms1 pg st nc vss sg13_hv_nmos w=0.5u l=2u ; long, limits the kick to a few ua
xmsd st nb vss vss sg13_hv_nmos w=2u l=1u ; a tenth of xmn1, clears st within a few us

* power-down pulls
xpdp1 pg enh vdd vdd sg13_hv_pmos w=0.5u l=0.4u ; minimum length, off while enabled
xpdp2 pc enh vdd vdd sg13_hv_pmos w=0.5u l=0.4u ; minimum length
xpdp3 pb enh vdd vdd sg13_hv_pmos w=0.5u l=0.4u ; minimum length
xpdn1 nb enhb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum length
xpdn2 nc enhb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum length
xpdn3 st enhb vss vss sg13_hv_nmos w=0.5u l=0.45u ; minimum length

* estimated wire loads, 0.22 ff/um as the drawn core's extracted nets (metal2 tracks, metal3 stubs, typ)
xw1 pg vss cparasitic c=22f ; 100 um of metal2 along the mirror row
xw2 pc vss cparasitic c=20f ; 90 um of metal2 along the cascode row
xw3 pb vss cparasitic c=3f ; 15 um of metal2
xw4 nc vss cparasitic c=11f ; 50 um of metal2
xw5 nb vss cparasitic c=13f ; 60 um of metal2, across xmn2's fingers
xw6 nd vss cparasitic c=7f ; 30 um of metal2
xw7 ns vss cparasitic c=9f ; 40 um of metal2
xw8 r1 vss cparasitic c=1f ; 5 um of metal2 between adjacent units
xw9 r2 vss cparasitic c=1f ; 5 um of metal2
xw10 r3 vss cparasitic c=1f ; 5 um of metal2
xw11 nbc vss cparasitic c=2f ; 10 um of metal2
xw12 po1 vss cparasitic c=2f ; 10 um of metal2
xw13 po2 vss cparasitic c=2f ; 10 um of metal2
xw14 po3 vss cparasitic c=2f ; 10 um of metal2
xw15 po4 vss cparasitic c=2f ; 10 um of metal2
xw16 po5 vss cparasitic c=2f ; 10 um of metal2
xw17 st vss cparasitic c=4f ; 20 um of metal2
xw18 enh vss cparasitic c=13f ; 60 um of metal2, to the power-down pulls
xw19 enhb vss cparasitic c=13f ; 60 um of metal2, to the power-down pulls
xw20 enw vss cparasitic c=2f ; 10 um of metal2

.ends
