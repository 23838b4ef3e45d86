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

* same transient settings as the tone bench
.tran 10n 1.5m 0 10n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
run
linearize v(out) v(ref)
wrdata floor.txt out ref
.endc
.end
