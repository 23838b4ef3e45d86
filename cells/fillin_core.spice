.subckt fillin_core inp inn ch1 ch2 sel intp intn ib1 ib2 vdd vlogic vss

* drivers
xd1 ch1 p1s p1sb p1x p1xb vdd vlogic vss switch_driver
xd2 ch2 p2s p2sb p2x p2xb vdd vlogic vss switch_driver
xds sel s2 s2b s1 s1b vdd vlogic vss switch_driver

* one tail reference for both channels
xt ib1 ib2 tg vdd vss aux_tail

* channel 1, output chopper on the overlapping complements
xci1 inp inn a1p a1n p1s p1x vss chopper
xa1 a1p a1n o1p o1n o1p o1n ib1 tg vdd vss aux_ota
xco1 o1p o1n c1p c1n p1xb p1sb vss chopper

* channel 2
xci2 inp inn a2p a2n p2s p2x vss chopper
xa2 a2p a2n o2p o2n o2p o2n ib2 tg vdd vss aux_ota
xco2 o2p o2n c2p c2n p2xb p2sb vss chopper

* selector, channel 1 while sel is low
* the dummy nodes are nets of this level, so that a bench can probe them in the extraction
xmux c1p c1n c2p c2n intp intn d1p d1n d2p d2n s1 s2 vss fillin_mux

.ends
