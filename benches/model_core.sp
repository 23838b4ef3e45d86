fill-in core with its drivers into the integrator's transistor input, for the model

* one copy of the core, so every figure comes from one mismatch draw. the sense source
* reverses at 87.6 us, and the selector runs fill-in, holds channel 1, and runs fill-in
* again, so each edge of one polarity has a twin of the other a whole number of
* chopping periods later. what does not scale with the signal drifts with the integrator's
* output, so each selector edge of fill-in comes twice at +vd, at levels 75 mV apart.
* the edges read are those from 21 us on:
*   fill-in, +vd   selector edges 22.5 to 62.5 us, chopping edges 25 to 60 us
*   held, +vd      ch1 edges 70 and 80 us, ch2 edges 65 to 85 us
*   held, -vd      ch1 edges 90 and 100 us, ch2 edges 95 and 105 us
*   fill-in, -vd   selector edges 107.5 to 122.5 us, chopping edges 110 to 125 us
.param vd=2m t_reverse=87.6u

* supplies and input common mode ramp up together from zero, where the operating point is plain
vdd vdd 0 pwl(0 0 10u {vdd})
vl vlogic 0 pwl(0 0 10u {vlogic})
vcm cm 0 pwl(0 0 10u {vcm})

* a pulse train on a resistor of its own holds the step to 12.5 ns through the ramp
vtick tick 0 pulse(0 1 0 12.5n 12.5n 12.5n 50n 260)
rtick tick 0 1k

* inp through the bench's 1 kohm, inn through the gain network's 9 kohm
vsense sp cm pwl(0 {vd} {t_reverse} {vd} {t_reverse+10n} {-vd})
rinp sp inp 1k
rinn cm inn 9k

* clocks as the sequencer drives them: ch1 toggles at 10 us and every 10 us, ch2 5 us later,
* sel picks channel 2 for 5 us from 17.5 us in every 10 us, except from 62.5 to 107.5 us.
* 150 ps edges and 1.5 kohm stand for the sequencer's output buffers
vch1 ch1r 0 pulse(0 {vlogic} 10u 150p 150p {10u-150p} 20u)
vch2 ch2r 0 pulse(0 {vlogic} 15u 150p 150p {10u-150p} 20u)
vsel selr 0 pwl(0 0
+ 17.5u 0 17.50015u {vlogic} 22.5u {vlogic} 22.50015u 0
+ 27.5u 0 27.50015u {vlogic} 32.5u {vlogic} 32.50015u 0
+ 37.5u 0 37.50015u {vlogic} 42.5u {vlogic} 42.50015u 0
+ 47.5u 0 47.50015u {vlogic} 52.5u {vlogic} 52.50015u 0
+ 57.5u 0 57.50015u {vlogic} 62.5u {vlogic} 62.50015u 0
+ 107.5u 0 107.50015u {vlogic} 112.5u {vlogic} 112.50015u 0
+ 117.5u 0 117.50015u {vlogic} 122.5u {vlogic} 122.50015u 0)
rch1 ch1r ch1 1.5k
rch2 ch2r ch2 1.5k
rsel selr sel 1.5k
cch1 ch1 0 10f
cch2 ch2 0 10f
csel sel 0 10f
ven enr 0 pwl(0 0 12u 0 12.002u {vlogic})
ren enr en 1k

* the integrator's reset gates are driven at the vdd level from the bench, because a switch
* driver of its own would be a cell with no layout in the drawn core's configuration
vrst rstr 0 pwl(0 0 10u {vdd} 14u {vdd} 14.002u 0)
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
.save v(inp) v(inn) v(intp) v(intn) v(ip) v(in) v(ch1) v(ch2) v(sel)
+ v(xfill.s1) v(xfill.s2) v(xfill.c1p) v(xfill.c1n) v(xfill.c2p) v(xfill.c2n) v(xfill.d1p) v(xfill.d2p) v(xfill.d2n)
+ v(xfill.p1s) v(xfill.p1x) v(xfill.p1sb) v(xfill.p1xb) v(xfill.p2s) v(xfill.p2x) v(xfill.p2sb) v(xfill.p2xb)
.tran 1n 127.6u 0 10n

.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_core.txt v(inp) v(inn) v(intp) v(intn) v(ip) v(in) v(ch1) v(ch2) v(sel) v(xfill.s1) v(xfill.s2) v(xfill.c1p) v(xfill.c1n) v(xfill.c2p) v(xfill.c2n) v(xfill.d1p) v(xfill.d2p) v(xfill.d2n) v(xfill.p1s) v(xfill.p1x) v(xfill.p1sb) v(xfill.p1xb) v(xfill.p2s) v(xfill.p2x) v(xfill.p2sb) v(xfill.p2xb)
.endc
.end
