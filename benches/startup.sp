* bias start-up after supply ramps, an enable edge and a late logic rail, into the blocks that the bias feeds

* trapezoidal integration leaves a slowly decaying error on the ammeter
* currents after the start-up kick, so gear is used. at the default reltol
* the slow ramp stopped at 110 us at typ with a timestep too small.
.option method=gear reltol=1e-4

* every bias output into the block it feeds in the macro, so that the diode and every gate on
* each ib net are the block's own. the blocks run from the case's supply, with the common mode
* ramped beside it, and are held at a static point: choppers static and left out, channel 1
* selected into the integrator, integrator in reset, main amplifier at its gain of 10 into 20 pf.
* the deselected channel keeps its dummy load, without which its common-mode loop has almost no load.
.subckt bias_loads vdd cm ib_main ib_aux1 ib_aux2 ib_int ib_cor
rinp cm inp 1k
rref cm ref 100
xt ib_aux1 ib_aux2 tg vdd 0 aux_tail
xa1 inp inn o1p o1n o1p o1n ib_aux1 tg vdd 0 aux_ota
xa2 inp inn o2p o2n o2p o2n ib_aux2 tg vdd 0 aux_ota
xmux o1p o1n o2p o2n intp intn d1p d1n d2p d2n vdd 0 0 fillin_mux
xint intp intn ip in ip in ip in vdd ib_int vdd 0 integrator
xcor in ip cb ca ib_cor vdd 0 cor_ota
xmain inp inn out ca cb ib_main vdd 0 main_amp
xgain out inn ref 0 gain_network
cl out 0 20p

* wire estimates, bias to blocks
cwm ib_main 0 100f
cwa1 ib_aux1 0 100f
cwa2 ib_aux2 0 100f
cwi ib_int 0 100f
cwc ib_cor 0 100f
.ends

* each enable input carries its wire, 45 um of metal2 from the pin; with none the level
* shifter's coupling into the 2 kohm source stopped the slow ramp at ens

* fast supply ramp, en high
vddf vddf 0 pwl(0 0 10u 0 11u {vdd})
vcmf cmf 0 pwl(0 0 10u 0 11u {vcm})
vlogf vlogf 0 {vlogic}
renf vlogf enf 2k
xwf enf 0 cparasitic c=10f
xbf vddf 0 enf obf oaf1 oaf2 oif ocf bias
vmf obf lf 0
xlf vddf cmf lf oaf1 oaf2 oif ocf bias_loads

* slow supply ramp, en high
vdds vdds 0 pwl(0 0 10u 0 210u {vdd})
vcms cms 0 pwl(0 0 10u 0 210u {vcm})
vlogs vlogs 0 {vlogic}
rens vlogs ens 2k
xws ens 0 cparasitic c=10f
xbs vdds 0 ens obs oas1 oas2 ois ocs bias
vms obs ls 0
xls vdds cms ls oas1 oas2 ois ocs bias_loads

* enable edge, supply up. the supply ramps from zero, since with it up at the start and
* the bias off the blocks' floating nodes leave no operating point.
vdde vdde 0 pwl(0 0 1u {vdd})
vcme cme 0 pwl(0 0 1u {vcm})
vloge vloge 0 {vlogic}
vene ene0 0 pulse(0 {vlogic} 20u 1n 1n 1 2)
rene ene0 ene 2k
xwe ene 0 cparasitic c=10f
xbe vdde 0 ene obe oae1 oae2 oie oce bias
vme obe le 0
xle vdde cme le oae1 oae2 oie oce bias_loads

* supply up first, then vlogic and en together, as with en tied to vlogic
vddl vddl 0 pwl(0 0 1u {vdd})
vcml cml 0 pwl(0 0 1u {vcm})
vlogl vlogl 0 pwl(0 0 50u 0 60u {vlogic})
renl vlogl enl 2k
xwl enl 0 cparasitic c=10f
xbl vddl 0 enl obl oal1 oal2 oil ocl bias
vml obl ll 0
xll vddl cml ll oal1 oal2 oil ocl bias_loads

.control
save i(vmf) i(vms) i(vme) i(vml)
tran 10n 350u 0 50n

* final current, mean over the last 20 us
let window = time ge 330u
let final_fast = mean(i(vmf) * window) / mean(window)
let final_slow = mean(i(vms) * window) / mean(window)
let final_enable = mean(i(vme) * window) / mean(window)
let final_late = mean(i(vml) * window) / mean(window)

* late case, bias current before vlogic and en rise
let before = (time ge 40u) * (time lt 50u)
let ib_before = mean(i(vml) * before) / mean(before)

* time from the event to the last sample outside 10 % of final, to within one step (50 ns).
* a core that never starts settles to leakage, so a final current under 0.25 ua
* counts as not started and reports the whole time after the event.
let outside = abs(i(vmf) - final_fast) gt 0.1 * final_fast
let last = vecmax(time * outside) - 11u
let started = final_fast gt 0.25u
let t_fast = started * last * (last gt 0) + (1 - started) * (350u - 11u)

let outside = abs(i(vms) - final_slow) gt 0.1 * final_slow
let last = vecmax(time * outside) - 210u
let started = final_slow gt 0.25u
let t_slow = started * last * (last gt 0) + (1 - started) * (350u - 210u)

let outside = abs(i(vme) - final_enable) gt 0.1 * final_enable
let last = vecmax(time * outside) - 20u
let started = final_enable gt 0.25u
let t_enable = started * last * (last gt 0) + (1 - started) * (350u - 20u)

let outside = abs(i(vml) - final_late) gt 0.1 * final_late
let last = vecmax(time * outside) - 50u
let started = final_late gt 0.25u
let t_late = started * last * (last gt 0) + (1 - started) * (350u - 50u)

let t_on = t_fast * (t_fast ge t_slow) + t_slow * (t_slow gt t_fast)
let t_on = t_on * (t_on ge t_enable) + t_enable * (t_enable gt t_on)
let t_on = t_on * (t_on ge t_late) + t_late * (t_late gt t_on)

let ib_fast_ua = final_fast * 1e6
let ib_slow_ua = final_slow * 1e6
let ib_enable_ua = final_enable * 1e6
let ib_late_ua = final_late * 1e6
let ib_before_ua = ib_before * 1e6
let t_fast_us = t_fast * 1e6
let t_slow_us = t_slow * 1e6
let t_enable_us = t_enable * 1e6
let t_late_us = t_late * 1e6
let t_on_us = t_on * 1e6
echo "ib_fast_ua = $&ib_fast_ua"
echo "ib_slow_ua = $&ib_slow_ua"
echo "ib_enable_ua = $&ib_enable_ua"
echo "ib_late_ua = $&ib_late_ua"
echo "ib_before_ua = $&ib_before_ua"
echo "t_fast_us = $&t_fast_us"
echo "t_slow_us = $&t_slow_us"
echo "t_enable_us = $&t_enable_us"
echo "t_late_us = $&t_late_us"
echo "t_on_us = $&t_on_us"
.endc

.end
