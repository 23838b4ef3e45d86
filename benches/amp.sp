whole circuit from enable, 0 mV sense, then a 50 mV step
.param t_enable=12u hold_level=0
.include $ROOT/benches/lib/senseamp_fixture.spice

vsense sense cm pwl(0 0 450u 0 450.1u 50m)
rin sense inp 1k

* nodes float in power-down, so they get a path for the operating point
.options method=gear reltol=1e-3 rshunt=1e12
.save v(out) v(ref) v(inp) v(ch1) i(vdd)
* the final value before the step is extrapolated from the geometric decay of the
* period means, so the step need not wait for the slow corner's tail to die out
.tran 20n 700u 0 100n

.control
* a fixed 5 mV offset on the main input pair, as a 3-sigma part would have, in the
* polarity that adds to the systematic offset at typ (54.6 mV at out against 46.6 mV)
alter @n.xdut.xamp.xmain.xm2.nsg13_hv_pmos[delvto] = -5m
* ngspice cuts trtol to 1 where there are xspice devices (the sequencer); the
* default of 7 holds the same figures with about two thirds of the time points
set xtrtol=7
run
let idd = -i(vdd)
linearize v(out) v(ref) v(inp) v(ch1) idd
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata amp.txt v(out) v(ref) v(inp) v(ch1) idd
.endc
.end
