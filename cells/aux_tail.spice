.subckt aux_tail ib1 ib2 tg vdd vss

* reference branch, one copy of each channel's 1 ua diode
xn1 tg ib1 vss vss sg13_hv_nmos w=1.5u l=8u ; copy of channel 1's xmb, 1 ua
xn2 tg ib2 vss vss sg13_hv_nmos w=1.5u l=8u ; copy of channel 2's xmb, so the branch maps onto itself under the mirror
xmd tg tg vdd vdd sg13_hv_pmos w=5u l=8u ; 2 ua at the density and length of both channels' xmt

* decoupling
xmc vdd tg vdd vdd sg13_hv_pmos w=20u l=20u ; gate capacitor to vdd, in inversion at the diode's vsg
.ends
