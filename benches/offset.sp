whole circuit at 0 mV sense, offset averaged over whole chopping periods
.param t_enable=12u hold_level=0
.include $ROOT/benches/lib/senseamp_fixture.spice

rin cm inp 1k

* nodes float in power-down, so they get a path for the operating point
.options method=gear reltol=1e-3 rshunt=1e12
.save v(out) v(ref) v(ch1)
* the offset-correction loop settles with one pole, so the post-processing reads the
* settled value from the geometric decay of the period means from 110 us on
.tran 20n 250u 0 100n

.control
* ngspice cuts trtol to 1 where there are xspice devices (the sequencer); the
* default of 7 holds the same figures with about two thirds of the time points
set xtrtol=7
run
linearize v(out) v(ref) v(ch1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata offset.txt v(out) v(ref) v(ch1)
.endc
.end
