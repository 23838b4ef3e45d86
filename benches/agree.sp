.param t_enable=12u
.include $ROOT/benches/lib/senseamp_fixture.spice

* 20 mV peak at 105 kHz through the source's 1 kohm
vsense sense cm sin(0 20m 105k)
rin sense inp 1k

* the offset loop's settling tail at slow is under a tenth of the 5 kHz tone from here
* window_start 0.3m
* nodes float in power-down, so they get a path for the operating point
.options method=gear reltol=1e-3 rshunt=1e12
.save v(out) v(ref)
* steps of up to 50 ns, written out on a 10 ns grid, read the same tone as 10 ns steps at typ
.tran 10n 1.1m 0 50n

.control
* ngspice cuts trtol to 1 where there are xspice devices (the sequencer); the
* default of 7 holds the same figures with fewer time points
set xtrtol=7
run
linearize v(out) v(ref)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata tone.txt v(out) v(ref)
.endc
.end
