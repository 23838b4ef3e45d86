.param t_enable=12u
.include $ROOT/benches/lib/senseamp_fixture.spice

* 20 mV peak at 199 kHz through the source's 1 kohm
vsense sense cm sin(0 20m 199k)
rin sense inp 1k

* window_start 0.5m
* nodes float in power-down, so they get a path for the operating point
.options method=gear reltol=1e-3 rshunt=1e12
.save v(out) v(ref)
.tran 10n 1.5m 0 10n

.control
run
linearize v(out) v(ref)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata tone.txt v(out) v(ref)
.endc
.end
