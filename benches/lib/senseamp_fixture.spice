* the whole circuit with its sequencer, its bench clock and enable, and its load
.include $ROOT/cells/fillin_core.spice
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/senseamp.spice
.include $ROOT/benches/lib/sequencer.spice

* the supplies and the input common mode ramp up together from zero, where the
* operating point is plain, and en rises at t_enable; a faster ramp, or a common
* mode already up, stopped the run with a timestep too small
vdd vdd 0 pwl(0 0 10u {vdd})
vl vlogic 0 pwl(0 0 10u {vlogic})
vcm cm 0 pwl(0 0 10u {vcm})

* a pulse train on a resistor of its own holds the step to 12.5 ns through the
* ramp and the bias's start-up after enable, where longer steps stopped the slow corner
vtick tick 0 pulse(0 1 0 12.5n 12.5n 12.5n 50n 400)
rtick tick 0 1k

* bench reference with its own resistance
rref cm ref 100

* 200 khz clock and enable, through a driver's resistance
vclk clkr 0 pulse(0 {vlogic} 1.25u 2n 2n {2.5u-2n} 5u)
rclk clkr clk 1k
ven enr 0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vlogic})
ren enr en 1k
vhold holdr 0 {hold_level*vlogic}
rhold holdr hold 1k
xseq vlogic clk en hold ch1 ch2 sel rst ready sequencer_drive

xdut vdd 0 vlogic en ch1 ch2 sel rst inp ref out senseamp
cl out 0 20p
