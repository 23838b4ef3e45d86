whole circuit at 0 mV sense, offset averaged over whole chopping periods
.param t_enable=12u hold_level=0
.include $ROOT/benches/lib/senseamp_fixture.spice

rin cm inp 1k

* nodes float in power-down, so they get a path for the operating point
.options method=gear reltol=1e-4 rshunt=1e12
.save v(out) v(ref) v(ch1)
.tran 20n 600u 0 100n

.control
run
linearize v(out) v(ref) v(ch1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata offset.txt v(out) v(ref) v(ch1)
.endc
.end
