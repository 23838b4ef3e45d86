.subckt gain_network out inn ref vss

* 10 kohm units, nine from out and one to ref
xr1 out n1 vss rppd w=2u l=76.9u b=0 ; 9.97 kohm unit
xr2 n1 n2 vss rppd w=2u l=76.9u b=0 ; as xr1
xr3 n2 n3 vss rppd w=2u l=76.9u b=0 ; as xr1
xr4 n3 n4 vss rppd w=2u l=76.9u b=0 ; as xr1
xr5 n4 n5 vss rppd w=2u l=76.9u b=0 ; as xr1
xr6 n5 n6 vss rppd w=2u l=76.9u b=0 ; as xr1
xr7 n6 n7 vss rppd w=2u l=76.9u b=0 ; as xr1
xr8 n7 n8 vss rppd w=2u l=76.9u b=0 ; as xr1
xr9 n8 inn vss rppd w=2u l=76.9u b=0 ; as xr1
xr10 inn ref vss rppd w=2u l=76.9u b=0 ; as xr1

* estimated wire loads, 0.22 ff/um as the drawn core's extracted nets (metal2 tracks, metal3 stubs, typ)
xw1 n1 vss cparasitic c=2f ; 10 um of metal2 between adjacent units
xw2 n2 vss cparasitic c=2f ; 10 um of metal2
xw3 n3 vss cparasitic c=2f ; 10 um of metal2
xw4 n4 vss cparasitic c=2f ; 10 um of metal2
xw5 n5 vss cparasitic c=2f ; 10 um of metal2
xw6 n6 vss cparasitic c=2f ; 10 um of metal2
xw7 n7 vss cparasitic c=2f ; 10 um of metal2
xw8 n8 vss cparasitic c=2f ; 10 um of metal2
.ends
