simulator floor of the 1 kHz tone read, linear network
.options reltol=1e-3 method=gear

* 199 kHz tone through the bench source impedance
vref ref 0 dc 0.9
vsig sig ref dc 0 sin(0 20m 199k)
rsig sig inp 1k
cin inp ref 1p

* 200 kHz clock with 5 ns edges coupled into the input
vclk clk 0 dc 0 pulse(0 1.2 0 5n 5n 2.495u 5u)
cclk clk inp 20f

* gain of 10 with a pole at 1.6 MHz
gm1 0 mid inp ref 1m
rmid mid ref 10k
cmid mid ref 10p
eout out ref mid ref 1
rload out ref 100k
cload out ref 20p

* the tone bench's transient settings: gear, reltol 1e-3, steps of up to 50 ns
* with xtrtol 7, written out on a 10 ns grid
.tran 10n 1.5m 0 50n

.control
set num_threads=1
set xtrtol=7
run

* the simulator's own time points from the last one before the window
let steps_first = length(time) - mean(time ge 0.5m) * length(time) - 1
let steps_first = steps_first * (steps_first ge 0)
let steps_time = time[steps_first, length(time) - 1]
setscale steps_time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata floor_steps.txt steps_time
setscale time

linearize v(out) v(ref)
wrdata floor.txt out ref
.endc
.end
