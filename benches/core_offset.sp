fill-in core alone into the integrator's transistor input, offset from its output current
.include $ROOT/cells/bias.spice
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/cor_ota.spice

* sense source steps from 0 to vstep at t_step, between channel 1's edge at 70 us
* and its selection at 72.5 us
.param vstep=2m t_step=71.25u

* supplies and input common mode ramp up together from zero, where the operating point
* is plain; at the fast corner no operating point was found with the supplies up
vdd vdd 0 pwl(0 0 10u {vdd})
vl vlogic 0 pwl(0 0 10u {vlogic})
vcm cm 0 pwl(0 0 10u {vcm})

* a pulse train on a resistor of its own holds the step to 12.5 ns through the ramp,
* where longer steps stopped some samples near inp
vtick tick 0 pulse(0 1 0 12.5n 12.5n 12.5n 50n 260)
rtick tick 0 1k

* inp through the bench's 1 kohm, inn through the gain network's 9 kohm
vsense sp cm pwl(0 0 {t_step} 0 {t_step+10n} {vstep})
rinp sp inp 1k
rinn cm inn 9k

* clocks as the sequencer drives them in fill-in mode: ch1 toggles at 10 us and
* every 10 us, ch2 5 us later, and sel picks channel 2 from 17.5 us for 5 us in every 10 us.
* 150 ps edges and 1.5 kohm stand for the sequencer's output buffers
vch1 ch1r 0 pulse(0 {vlogic} 10u 150p 150p {10u-150p} 20u)
vch2 ch2r 0 pulse(0 {vlogic} 15u 150p 150p {10u-150p} 20u)
vsel selr 0 pulse(0 {vlogic} 17.5u 150p 150p {5u-150p} 10u)
rch1 ch1r ch1 1.5k
rch2 ch2r ch2 1.5k
rsel selr sel 1.5k
cch1 ch1 0 10f
cch2 ch2 0 10f
csel sel 0 10f
ven enr 0 pwl(0 0 12u 0 12.002u {vlogic})
ren enr en 1k

* the integrator is released from reset away from every clock edge, so that its output
* starts from its own charge injection only. its reset gates are driven at the vdd level
* from the bench, because a switch driver of its own would be a cell with no layout in
* the drawn core's configuration
vrst rstr 0 pwl(0 0 10u {vdd} 16.25u {vdd} 16.252u 0)
rrst rstr rh 1.5k

* the core, its bias and the integrator
xb vdd 0 en ib_main ib_aux1 ib_aux2 ib_int ib_cor bias
xfill inp inn ch1 ch2 sel intp intn ib_aux1 ib_aux2 vdd vlogic 0 fillin_core
xint intp intn ip in ip in ip in rh ib_int vdd 0 integrator

* real loads on the spare bias outputs
xlm ib_main ib_main 0 0 sg13_hv_nmos w=1u l=4u

* correction transconductor as the integrator's load, its outputs on a folding-node level
xcor in ip fa fb ib_cor vdd 0 cor_ota
vfa fa 0 0.3
vfb fb 0 0.3

* nodes float in power-down, so they get a path for the operating point
.options method=gear reltol=1e-4 rshunt=1e12
.save v(ip) v(in) v(ch1) v(inp) v(inn)
* steps of at most 30 ns: with 50 ns, fast sample 2 stopped at the selector edge at 77.5 us,
* and with 40 ns typ sample 4 of the core with the tail line's MIM decoupling at the one at
* 67.5 us (both timestep too small at inp)
.tran 20n 111u 0 30n

.control
run
linearize v(ip) v(in) v(ch1) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata core_offset.txt v(ip) v(in) v(ch1) v(inp) v(inn)
.endc
.end
