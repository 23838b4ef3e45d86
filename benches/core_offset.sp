fill-in core alone into the integrator's transistor input, offset from its output current
.include $ROOT/cells/bias.spice
.include $ROOT/cells/integrator.spice
.include $ROOT/cells/cor_ota.spice

* sense source steps from 0 to vstep at t_step, between channel 1's edge at 65 us
* and its selection at 67.5 us
.param vstep=2m t_step=66.25u

vdd vdd 0 {vdd}
vl vlogic 0 {vlogic}
vcm cm 0 {vcm}

* inp through the bench's 1 kohm, inn through the gain network's 9 kohm
vsense sp cm pwl(0 0 {t_step} 0 {t_step+10n} {vstep})
rinp sp inp 1k
rinn cm inn 9k

* clocks as the sequencer drives them in fill-in mode: ch1 toggles at 5 us and
* every 10 us, ch2 5 us later, and sel picks channel 2 from 12.5 us for 5 us in every 10 us.
* 150 ps edges and 1.5 kohm stand for the sequencer's output buffers
vch1 ch1r 0 pulse(0 {vlogic} 5u 150p 150p {10u-150p} 20u)
vch2 ch2r 0 pulse(0 {vlogic} 10u 150p 150p {10u-150p} 20u)
vsel selr 0 pulse(0 {vlogic} 12.5u 150p 150p {5u-150p} 10u)
rch1 ch1r ch1 1.5k
rch2 ch2r ch2 1.5k
rsel selr sel 1.5k
cch1 ch1 0 10f
cch2 ch2 0 10f
csel sel 0 10f
ren vlogic en 1k

* the integrator starts in reset, which gives it an operating point, and is released
* away from every clock edge, so that its output starts from its own charge injection only
vrst rstr 0 pwl(0 {vlogic} 11.25u {vlogic} 11.252u 0)
rrst rstr rst 1.5k

* the core, its bias and the integrator
xb vdd 0 vlogic en ib_main iba1 iba2 ibi ib_cor bias
vaux1 iba1 ib_aux1 0
vaux2 iba2 ib_aux2 0
vint ibi ib_int 0
xfill inp inn ch1 ch2 sel intp intn ib_aux1 ib_aux2 vdd vlogic 0 fillin_core
xrd rst rh rhb rl rlb vdd vlogic 0 switch_driver
xint intp intn ip in ip in ip in rh ib_int vdd 0 integrator

* real loads on the spare bias outputs
xlm ib_main ib_main 0 0 sg13_hv_nmos w=1u l=4u

* correction transconductor as the integrator's load, its outputs on a folding-node level
xcor in ip fa fb ib_cor vdd 0 cor_ota
vfa fa 0 0.3
vfb fb 0 0.3

* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xb.enh)={vdd} v(xb.enhb)=0
.options method=gear reltol=1e-4
.save v(ip) v(in) v(ch1) v(inp) v(inn) i(vaux1) i(vaux2) i(vint)
.tran 20n 105.1u 0 50n

.control
* a failed operating point would silently start from a powered-down bias
op
let ib = vector(3)
let ib[0] = i(vaux1)
let ib[1] = i(vaux2)
let ib[2] = i(vint)
if vecmin(ib) lt 0.5u or vecmax(ib) gt 2u
  echo "error: the bias is not running in the operating point"
  quit 1
end
run
linearize v(ip) v(in) v(ch1) v(inp) v(inn)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata core_offset.txt v(ip) v(in) v(ch1) v(inp) v(inn)
.endc
.end
