whole circuit at 0 mV sense from near its settled state, offset over whole chopping periods
.include $ROOT/cells/fillin_core.spice
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/senseamp.spice

* static=1 holds every clock and releases the integrator's reset at 1 us, with ch1 and ch2
* at state (0 low, 1 high); the chopped run starts with the integrator's outputs (ip, in)
* and inputs (intp, intn) at the start values
.param static=0 state=0 ip_start=1.4 in_start=1.4 intp_start=1.4 intn_start=1.4

vdd vdd 0 {vdd}
vl vlogic 0 {vlogic}
vcm cm 0 {vcm}
rref cm ref 100
rin cm inp 1k
ren vlogic en 1k

* clocks as the sequencer drives them in fill-in mode: ch1 toggles at 1.25 us and every
* 10 us, ch2 5 us later, and sel picks channel 2 from 8.75 us for 5 us in every 10 us.
* 150 ps edges and 1.5 kohm stand for the sequencer's output buffers
vch1 ch1r 0 pulse({state*vlogic} {(1-state)*vlogic} {1.25u+static} 150p 150p {10u-150p} 20u)
vch2 ch2r 0 pulse({state*vlogic} {(1-state)*vlogic} {6.25u+static} 150p 150p {10u-150p} 20u)
vsel selr 0 pulse(0 {vlogic} {8.75u+static} 150p 150p {5u-150p} 10u)
vrst rstr 0 pwl(0 {static*vlogic} 1u {static*vlogic} 1.002u 0)
rch1 ch1r ch1 1.5k
rch2 ch2r ch2 1.5k
rsel selr sel 1.5k
rrst rstr rst 1.5k
cch1 ch1 0 10f
cch2 ch2 0 10f
csel sel 0 10f
crst rst 0 10f

xdut vdd 0 vlogic en ch1 ch2 sel rst inp ref out senseamp
cl out 0 20p

* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xdut.xbias.enh)={vdd} v(xdut.xbias.enhb)=0
.ic v(xdut.xamp.ip)={ip_start} v(xdut.xamp.in)={in_start} v(xdut.intp)={intp_start} v(xdut.intn)={intn_start}
.options method=gear reltol=1e-4
.save v(out) v(ref) v(ch1) v(xdut.xamp.ip) v(xdut.xamp.in) v(xdut.intp) v(xdut.intn)
* steps of up to 100 ns stopped the run at a clock edge with a timestep too small
.tran 20n 301.5u 0 50n

.control
* the mean of the two static chopper states is the chopped circuit's settled state to
* first order, with the sample's own mismatch. the closed loop found no operating point of
* its own, so each state settles in a transient from the integrator's reset, which starts
* from the reset's own operating point.
alterparam static=1
set means = ( )
foreach level 0 1
  alterparam state=$level
  reset
  op
  let ip_reset = v(xdut.xamp.ip)
  let in_reset = v(xdut.xamp.in)
  let intp_reset = v(xdut.intp)
  let intn_reset = v(xdut.intn)
  alterparam ip_start=$&ip_reset
  alterparam in_start=$&in_reset
  alterparam intp_start=$&intp_reset
  alterparam intn_start=$&intn_reset
  reset
  tran 1u 400u 0 2u
  let last = length(time) - 1
  let ip_last = v(xdut.xamp.ip)[last]
  let in_last = v(xdut.xamp.in)[last]
  let intp_last = v(xdut.intp)[last]
  let intn_last = v(xdut.intn)[last]
  echo "integrator in v with ch1 and ch2 at $level: ip $&ip_last, in $&in_last, intp $&intp_last, intn $&intn_last"
  set means = ( $means $&ip_last $&in_last $&intp_last $&intn_last )
end
let settled = vector(8)
let index = 0
foreach value $means
  let settled[index] = $value
  let index = index + 1
end
let ip_mean = (settled[0] + settled[4])/2
let in_mean = (settled[1] + settled[5])/2
let intp_mean = (settled[2] + settled[6])/2
let intn_mean = (settled[3] + settled[7])/2
if abs(ip_mean - in_mean) gt 1 or ip_mean lt 0.3 or in_mean lt 0.3 or ip_mean gt 2.7 or in_mean gt 2.7
  echo "error: the integrator outputs of the static states lie off their range"
  quit 1
end
alterparam static=0
alterparam state=0
alterparam ip_start=$&ip_mean
alterparam in_start=$&in_mean
alterparam intp_start=$&intp_mean
alterparam intn_start=$&intn_mean
reset
run
linearize v(out) v(ref) v(ch1)
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata offset.txt v(out) v(ref) v(ch1)
.endc
.end
