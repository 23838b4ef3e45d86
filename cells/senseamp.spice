.subckt senseamp vdd vss vlogic en ch1 ch2 sel rst inp ref out
xbias vdd vss en ib_main ib_aux1 ib_aux2 ib_int ib_cor bias
xfill inp inn ch1 ch2 sel intp intn ib_aux1 ib_aux2 vdd vlogic vss fillin_core
xamp inp inn out intp intn rst ib_main ib_int ib_cor vdd vlogic vss amp_core
xgain out inn ref vss gain_network
xw1 inn vss cparasitic c=20f
.ends
