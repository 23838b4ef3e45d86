.subckt aux_tail ib1 ib2 tg vdd vss

* reference branch, one copy of each channel's 1 ua diode
xn1 tg ib1 vss vss sg13_hv_nmos w=1.5u l=8u ; copy of channel 1's xmb, 1 ua
xn2 tg ib2 vss vss sg13_hv_nmos w=1.5u l=8u ; copy of channel 2's xmb, so the branch maps onto itself under the mirror between the channels
xmd tg tg vdd vdd sg13_hv_pmos w=5u l=8u ; 2 ua at 0.4 ua/um, gm/id 4.0, the length and density of both channels' xmt

* decoupling, a gate capacitor: about three times a cap_cmim's density, and in inversion at the diode's 1.14 v
xmc vdd tg vdd vdd sg13_hv_pmos w=20u l=20u ; 1.7 pf, with the gates of xmd and both xmt 2.5 pf on tg
.ends
