.subckt fillin_mux c1p c1n c2p c2n intp intn d1p d1n d2p d2n sa sb vss

* channel 1 to the integrator on sa, to its dummy on sb
xs1p c1p sa intp vss sg13_hv_nmos w=2u l=0.45u ; 1.76 kohm and 7.2 fc at w=2u, switch table
xs1n c1n sa intn vss sg13_hv_nmos w=2u l=0.45u ; as xs1p
xd1p c1p sb d1p vss sg13_hv_nmos w=2u l=0.45u ; as xs1p
xd1n c1n sb d1n vss sg13_hv_nmos w=2u l=0.45u ; as xs1p

* channel 2 to the integrator on sb, to its dummy on sa
xs2p c2p sb intp vss sg13_hv_nmos w=2u l=0.45u ; as xs1p
xs2n c2n sb intn vss sg13_hv_nmos w=2u l=0.45u ; as xs1p
xd2p c2p sa d2p vss sg13_hv_nmos w=2u l=0.45u ; as xs1p
xd2n c2n sa d2n vss sg13_hv_nmos w=2u l=0.45u ; as xs1p

* dummy loads, 1/gm_int a side on rppd so that they track the bias
xr1p d1p m1 vss rppd w=1u l=78u b=0 ; 20.1 kohm, 1/gm of the integrator pair is 19.2 kohm
xr1n d1n m1 vss rppd w=1u l=78u b=0 ; as xr1p
xr2p d2p m2 vss rppd w=1u l=78u b=0 ; as xr1p
xr2n d2n m2 vss rppd w=1u l=78u b=0 ; as xr1p

* the centres hold the deselected channel's common-mode loop stable, since the dummy
* alone leaves its outputs with almost no common-mode load
xcm1 m1 vss cap_cmim w=26u l=26u ; 1.0 pf
xcm2 m2 vss cap_cmim w=26u l=26u ; as xcm1
.ends
