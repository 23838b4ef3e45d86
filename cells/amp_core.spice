.subckt amp_core inp inn out intp intn rst ib_main ib_int ib_cor vdd vlogic vss

* integrator with its reset driver
xdr rst rh rhb rl rlb vdd vlogic vss switch_driver
xint intp intn ip in ip in ip in rh ib_int vdd vss integrator

* correction into the main folding nodes, crossed for negative feedback
xcor in ip cb ca ib_cor vdd vss cor_ota
xmain inp inn out ca cb ib_main vdd vss main_amp

* estimated wire loads, 0.22 ff/um as the drawn core's extracted nets (metal2 tracks, metal3 stubs, typ)
xw1 ca vss cparasitic c=10f ; 45 um of metal2
xw2 cb vss cparasitic c=10f ; 45 um of metal2
xw3 out vss cparasitic c=50f ; 230 um of metal2, to the pin and the gain network
xw4 ip vss cparasitic c=44f ; 200 um of metal2, round the integrating capacitors to cor_ota
xw5 in vss cparasitic c=44f ; 200 um of metal2
xw6 rh vss cparasitic c=22f ; 100 um of metal2 to the reset switches
xw7 rhb vss cparasitic c=1f ; 5 um of metal2, driver output left open
xw8 rl vss cparasitic c=1f ; 5 um of metal2
xw9 rlb vss cparasitic c=1f ; 5 um of metal2
.ends
