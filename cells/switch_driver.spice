.subckt switch_driver in pa pab pb pbb vdd vlogic vss

* input inverter on vlogic
xi1p inb in vlogic vlogic sg13_hv_pmos w=2u l=0.45u ; twice xi1n, pmos ron 2.9x nmos at w=1u, switch table
xi1n inb in vss vss sg13_hv_nmos w=1u l=0.45u ; minimum length, drives xl2

* level shifter, lt follows in
xl1 lb in vss vss sg13_hv_nmos w=4u l=0.45u ; 107 ua at vgs 1.08 v, slow, 3x xl3, nmos table
xl2 lt inb vss vss sg13_hv_nmos w=4u l=0.45u ; matches xl1
xl3 lb lt vdd vdd sg13_hv_pmos w=0.5u l=1u ; weak pull-up, 34 ua at vsg 3.0 v, slow, pmos table
xl4 lt lb vdd vdd sg13_hv_pmos w=0.5u l=1u ; matches xl3

* phase a: nor of lb and delayed pb
* pab leads pa by one gate, so the output chopper's phases overlap the input chopper's gap
xna1 na1 lb vdd vdd sg13_hv_pmos w=2u l=0.45u ; nor pull-up, two of 2u in series
xna2 na fbb na1 vdd sg13_hv_pmos w=2u l=0.45u ; matches xna1
xna3 na lb vss vss sg13_hv_nmos w=1u l=0.45u ; nor pull-down, half the pmos width
xna4 na fbb vss vss sg13_hv_nmos w=1u l=0.45u ; matches xna3
xia1p pab na vdd vdd sg13_hv_pmos w=2u l=0.45u ; twice xia1n, as xi1p
xia1n pab na vss vss sg13_hv_nmos w=1u l=0.45u ; minimum length, drives xia2p and xia2n
xia2p pa pab vdd vdd sg13_hv_pmos w=4u l=0.45u ; twice xia1p, drives the switch gates
xia2n pa pab vss vss sg13_hv_nmos w=2u l=0.45u ; twice xia1n

* phase b: nor of lt and delayed pa
xnb1 nb1 lt vdd vdd sg13_hv_pmos w=2u l=0.45u ; as xna1
xnb2 nb fba nb1 vdd sg13_hv_pmos w=2u l=0.45u ; as xna2
xnb3 nb lt vss vss sg13_hv_nmos w=1u l=0.45u ; as xna3
xnb4 nb fba vss vss sg13_hv_nmos w=1u l=0.45u ; as xna4
xib1p pbb nb vdd vdd sg13_hv_pmos w=2u l=0.45u ; as xia1p
xib1n pbb nb vss vss sg13_hv_nmos w=1u l=0.45u ; as xia1n
xib2p pb pbb vdd vdd sg13_hv_pmos w=4u l=0.45u ; as xia2p
xib2n pb pbb vss vss sg13_hv_nmos w=2u l=0.45u ; as xia2n

* non-overlap delay lines, long channels set the gap
xda1p da1 pa vdd vdd sg13_hv_pmos w=1u l=5u ; slow rise of da1 sets most of the gap, wide against the wiring on da1
xda1n da1 pa vss vss sg13_hv_nmos w=0.5u l=10u ; resets da1, off the gap's path
xda2p fba da1 vdd vdd sg13_hv_pmos w=0.5u l=5u ; resets fba, off the gap's path
xda2n fba da1 vss vss sg13_hv_nmos w=1u l=10u ; slow fall of fba, wide because the wiring on fba outweighs the nor gates
xdb1p db1 pb vdd vdd sg13_hv_pmos w=1u l=5u ; as xda1p, for db1
xdb1n db1 pb vss vss sg13_hv_nmos w=0.5u l=10u ; as xda1n, for db1
xdb2p fbb db1 vdd vdd sg13_hv_pmos w=0.5u l=5u ; as xda2p, for fbb
xdb2n fbb db1 vss vss sg13_hv_nmos w=1u l=10u ; as xda2n, for fbb
.ends
