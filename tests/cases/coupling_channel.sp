* stand-in for the drawn core's extraction: c1p's total is 21.84 fF against 18.2 fF on c2p,
* 20% more, and the coupled charge is 0.33 fC at 3.3 V
.subckt other_cell a b vss
C0 a vss 90f
C1 s2 o1n 50f
.ends other_cell

.subckt fillin_core inp inn ch1 ch2 sel intp intn ib1 ib2 vdd vlogic vss
X0 a1p p1s inp vss sg13_hv_nmos w=1u l=0.45u
X1 intp s1 c1p vss sg13_hv_nmos w=2u l=0.45u

* input pairs
Cw0 a1p vss 20f
Cw1 a1n vss 20f
Cw2 a2p vss 21f
Cw3 a2n vss 20f

* channel outputs
Cw4 o1p vss 30f
Cw5 o1n vss 30f
Cw6 o2p vss 30f
Cw7 o2n vss 30f
Cw8 s2 o1p 0.5f
Cw9 s2 o1n 0.5f
Cw10 s1 o2p 0.5f
Cw11 s1 o2n 0.5f

* chopped outputs
Cw12 c1p vss 21.64f
Cw13 c1n vss 18f
Cw14 c2p vss 18f
Cw15 c2n vss 18f
Cw16 p1sb c1p 0.2f
Cw17 p1sb c1n 1e-16
Cw18 c2p p2sb 2e-16
Cw19 p2sb c2n 0.1f

* dummy nodes, one to the global ground
Cw20 d1p vss 4.4f
Cw21 d1n vss 4.4f
Cw22 d2p 0 4.4f
Cw23 d2n vss 4.4f

* integrator inputs, intp's ground capacitance in two pieces
Cw24 intp vss 2f
Cw25 intp vss 1.39f
Cw26 intn vss 3.39f

* driver outputs
Cw27 p1s vss 35f
Cw28 p2s vss 35f
Cw29 p1x vss 33f
Cw30 p2x vss 33f
Cw31 p1sb vss 31.7f
Cw32 p2sb vss 31.7f
Cw33 p1xb vss
+ 25.8f
Cw34 p2xb vss 25.8f
Cw35 s1 vss 45f
Cw36 s2 vss 45f
Cw37 s1b vdd 15f
Cw38 s2b vdd 15f
Rfloat0 net_0 0 1e15
.ends fillin_core
