.subckt aux_tail ib1 ib2 tg vdd vss

* reference branch, one copy of each channel's 1 ua diode
xn1 tg ib1 vss vss sg13_hv_nmos w=1.5u l=8u ; copy of channel 1's xmb, 1 ua
xn2 tg ib2 vss vss sg13_hv_nmos w=1.5u l=8u ; copy of channel 2's xmb, so the branch maps onto itself under the mirror between the channels
xmd tg tg vdd vdd sg13_hv_pmos w=5u l=8u ; 2 ua at 0.4 ua/um, gm/id 4.0, the length and density of both channels' xmt

* decoupling, two mim halves mirrored about the axis; a 20u/20u hv pmos gate capacitor here
* stopped the offset, start-up and loops transients with a timestep too small
xmc1 tg vdd cap_cmim w=24u l=24u ; 0.86 pf, with its twin and the gates 2.5 pf on tg
xmc2 tg vdd cap_cmim w=24u l=24u ; twin of xmc1
.ends
