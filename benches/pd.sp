* power-down supply current of the sense amplifier

.include $ROOT/cells/fillin_core.spice
.include $ROOT/cells/amp_core.spice
.include $ROOT/cells/senseamp.spice

* gear with a tighter reltol keeps the supply ramp clear of timestep-too-small stops
.option method=gear reltol=1e-4

* the supply ramps from zero because the power-down state alone has no reliable operating point
vsup vdd 0 pwl(0 0 1u 0 2u {vdd})
vlog vlogic 0 {vlogic}
vcm cm 0 {vcm}

* enable from 5 us to 100 us, so the bias starts and is then powered down
ven en0 0 pwl(0 0 5u 0 5.002u {vlogic} 100u {vlogic} 100.002u 0)
ren en0 en 2k

* sequencer outputs as left after enable falls
rch1 ch1 0 2k
rch2 ch2 0 2k
rsel sel 0 2k
rrst vlogic rst 2k

* sense input and reference at the common mode
rinp cm inp 1k
rref cm ref 100

xsense vdd 0 vlogic en ch1 ch2 sel rst inp ref out senseamp
cload out 0 20p

.control
save i(vsup) v(out) v(ref)
tran 20n 1m 0 500n

* running current, to show that the bias started before power-down
let irun = 0
meas tran irun avg i(vsup) from=80u to=100u
if irun eq 0
  echo "error: the running current measure did not run"
  quit 1
end
if -irun lt 20u
  echo "error: the macro did not start while enabled"
  quit 1
end

* the floating nodes settle slowly, so the window is late
let idd = 0
meas tran idd avg i(vsup) from=900u to=1m
if idd eq 0
  echo "error: the supply current measure did not run"
  quit 1
end

* output against the reference once powered down, held at ref by the gain network alone
let dout = v(out) - v(ref)
let offset = 0
meas tran offset avg dout from=900u to=1m
if offset eq 0
  echo "error: the output measure did not run"
  quit 1
end

let idd_run_ua = -irun * 1e6
let idd_na = -idd * 1e9
let pd_out_mv = offset * 1e3
echo "idd_run_ua = $&idd_run_ua"
echo "idd_na = $&idd_na"
echo "pd_out_mv = $&pd_out_mv"
.endc

.end
