fill-in core with its drivers into the integrator's transistor input
.include $ROOT/cells/fillin_core.spice
.include $ROOT/benches/lib/sequencer.spice

.param vd=2m
.subckt core_fixture vdd vlogic en inp inn ch1 ch2 sel rst
xb vdd 0 vlogic en ib_main ib_aux1 ib_aux2 ib_int ib_cor bias
xfill inp inn ch1 ch2 sel intp intn ib_aux1 ib_aux2 vdd vlogic 0 fillin_core
xrd rst rh rhb rl rlb vdd vlogic 0 switch_driver
xint intp intn ip in ip in ip in rh ib_int vdd 0 integrator
* real loads on the spare bias outputs
xlm ib_main ib_main 0 0 sg13_hv_nmos w=1u l=4u
* correction transconductor as the integrator's load, its outputs on a folding-node level
xcor in ip fa fb ib_cor vdd 0 cor_ota
vfa fa 0 0.3
vfb fb 0 0.3
.ends

* sense inputs: inp through the bench's 1 kohm, inn through the gain network's 9 kohm
* supplies ramp up from zero, where the operating point is plain
vdd vdd 0 pwl(0 0 10u {vdd})
vl vlogic 0 pwl(0 0 10u {vlogic})
vcm cm 0 {vcm}
vlo lo 0 0
vpp spp cm {vd}
vpn spn cm {-vd}
rip1 spp inp1 1k
rin1 cm inn1 9k
rip2 spn inp2 1k
rin2 cm inn2 9k
rip3 spp inp3 1k
rin3 cm inn3 9k
rip4 spn inp4 1k
rin4 cm inn4 9k
* one sequencer for all four copies, since ngspice holds one icarus co-simulation
* a run; the held copies take sel from a low level through the same output resistance
vclk clkr 0 pulse(0 {vlogic} 0 2n 2n {2.5u-2n} 5u)
rclk clkr clk 1k
ven enr 0 pwl(0 0 12u 0 12.002u {vlogic})
ren enr en 1k
rhold lo hold 1k
xseq vlogic clk en hold ch1 ch2 sel rst ready sequencer_drive
rselh lo selh 1.5k
cselh selh 0 10f
* integrator reset released early, ahead of the sequencer's own release
vrst rstr 0 pwl(0 0 10u {vlogic} 25u {vlogic} 25.002u 0)
rrst rstr rstc 1.5k
xheld_pos vdd vlogic en inp1 inn1 ch1 ch2 selh rstc core_fixture
xheld_neg vdd vlogic en inp2 inn2 ch1 ch2 selh rstc core_fixture
xfill_pos vdd vlogic en inp3 inn3 ch1 ch2 sel rstc core_fixture
xfill_neg vdd vlogic en inp4 inn4 ch1 ch2 sel rstc core_fixture

* floating nodes in power-down need a path for the operating point
.options method=gear reltol=1e-4 rshunt=1e12
.save v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(inp4) v(inn4) v(xheld_pos.intp) v(xheld_pos.intn) v(xheld_neg.intp) v(xheld_neg.intn) v(xfill_pos.intp) v(xfill_pos.intn) v(xfill_neg.intp) v(xfill_neg.intn) v(ch1) v(ch2) v(sel) v(xfill_pos.xfill.s1) v(xfill_pos.xfill.s2) v(xfill_pos.xfill.d1p) v(xfill_pos.xfill.d2p) v(xheld_pos.xfill.c1p) v(xheld_pos.xfill.c1n) v(xheld_pos.xfill.c2p) v(xheld_pos.xfill.c2n) v(xheld_neg.xfill.c1p) v(xheld_neg.xfill.c1n) v(xheld_neg.xfill.c2p) v(xheld_neg.xfill.c2n)
.tran 1n 55u 0 10n

.control
* ngspice cuts trtol to 1 where there are xspice devices (the sequencer); the
* default of 7 holds the same figures with fewer time points
set xtrtol=7
run
linearize v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(inp4) v(inn4) v(xheld_pos.intp) v(xheld_pos.intn) v(xheld_neg.intp) v(xheld_neg.intn) v(xfill_pos.intp) v(xfill_pos.intn) v(xfill_neg.intp) v(xfill_neg.intn) v(ch1) v(ch2) v(sel) v(xfill_pos.xfill.s1) v(xfill_pos.xfill.s2) v(xfill_pos.xfill.d1p) v(xfill_pos.xfill.d2p) v(xheld_pos.xfill.c1p) v(xheld_pos.xfill.c1n) v(xheld_pos.xfill.c2p) v(xheld_pos.xfill.c2n) v(xheld_neg.xfill.c1p) v(xheld_neg.xfill.c1n) v(xheld_neg.xfill.c2p) v(xheld_neg.xfill.c2n)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata core.txt v(inp1) v(inn1) v(inp2) v(inn2) v(inp3) v(inn3) v(inp4) v(inn4) v(xheld_pos.intp) v(xheld_pos.intn) v(xheld_neg.intp) v(xheld_neg.intn) v(xfill_pos.intp) v(xfill_pos.intn) v(xfill_neg.intp) v(xfill_neg.intn) v(ch1) v(ch2) v(sel) v(xfill_pos.xfill.s1) v(xfill_pos.xfill.s2) v(xfill_pos.xfill.d1p) v(xfill_pos.xfill.d2p) v(xheld_pos.xfill.c1p) v(xheld_pos.xfill.c1n) v(xheld_pos.xfill.c2p) v(xheld_pos.xfill.c2n) v(xheld_neg.xfill.c1p) v(xheld_neg.xfill.c1n) v(xheld_neg.xfill.c2p) v(xheld_neg.xfill.c2n)
.endc
.end
