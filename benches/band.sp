* input-referred noise density of the whole amplifier, 100 hz to 50 khz
* an estimate from .noise with the choppers held static, since ngspice has no periodic noise analysis

.include $ROOT/cells/fillin_core.spice

vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}
vcm cm 0 {vcm}

* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xbl.enh)={vdd} v(xbl.enhb)=0

* the core's drivers are latches too, pointed at their static states (ch1 and ch2 high, sel low);
* signoff renames these to the drawn core's flat nets when the deck holds the extraction
.nodeset v(xfl.xd1.lt)={vdd} v(xfl.xd1.lb)=0 v(xfl.xd1.na)={vdd} v(xfl.xd1.nb)=0
.nodeset v(xfl.xd1.fba)={vdd} v(xfl.xd1.fbb)=0 v(xfl.xd1.da1)=0 v(xfl.xd1.db1)={vdd}
.nodeset v(xfl.xd2.lt)={vdd} v(xfl.xd2.lb)=0 v(xfl.xd2.na)={vdd} v(xfl.xd2.nb)=0
.nodeset v(xfl.xd2.fba)={vdd} v(xfl.xd2.fbb)=0 v(xfl.xd2.da1)=0 v(xfl.xd2.db1)={vdd}
.nodeset v(xfl.xds.lt)=0 v(xfl.xds.lb)={vdd} v(xfl.xds.na)=0 v(xfl.xds.nb)={vdd}
.nodeset v(xfl.xds.fba)=0 v(xfl.xds.fbb)={vdd} v(xfl.xds.da1)={vdd} v(xfl.xds.db1)=0

* the deselected channel's dummy load hangs on switches that are off, with no dc path, so every
* node gets one. gear serves only the transient operating point, as in the noise bench
.options rshunt=1e12 method=gear

* bias and static clocks: channel 1 selected, both choppers straight, integrator running
ren vlogic en 2k
xbl vdd 0 en lib_main lib_aux1 lib_aux2 lib_int lib_cor bias
rch1 vlogic ch1 1k
rch2 vlogic ch2 1k
rsel sel 0 1k
rrst rst 0 1k

* source, with a noiseless resistance because its noise is not the amplifier's
vsigl cm linp0 dc 0 ac 1
rinpl linp0 linp 1k noisy=0

* the amplifier as amp_core connects it, at its gain of 10 into 20 pF. the offset-correction loop
* is closed through the gain network; 1 gohm beside each integrating capacitor puts the
* integrator's pole at 5 hz, below the band, and is noiseless.
xfl linp linn ch1 ch2 sel lintp lintn lib_aux1 lib_aux2 vdd vlogic 0 fillin_core
xdrl rst lrh lrhb lrl lrlb vdd vlogic 0 switch_driver
xintl lintp lintn lip lin lip lin lip lin lrh lib_int vdd 0 integrator
rdcpl lip lintn 1g noisy=0
rdcnl lin lintp 1g noisy=0
xcorl lin lip lcb lca lib_cor vdd 0 cor_ota
xmainl linp linn lout lca lcb lib_main vdd 0 main_amp
rrefl cm lref 100 noisy=0
xgainl lout linn lref 0 gain_network
cloadl lout 0 20p

* amp_core's wire loads, and the input node's
xwl1 lca 0 cparasitic c=10f
xwl2 lcb 0 cparasitic c=10f
xwl3 lout 0 cparasitic c=50f
xwl4 lip 0 cparasitic c=44f
xwl5 lin 0 cparasitic c=44f
xwl6 lrh 0 cparasitic c=22f
xwl7 linn 0 cparasitic c=20f

* current into the integrator's inputs, where the selected channel's output current arrives,
* for the transfer that carries the channel's noise to the output
iinjl lintn lintp dc 0 ac 0

.control
* when plain iteration, gmin and source stepping all fail, the operating point is found by a
* transient with the supplies ramped from zero, as the whole-circuit benches start
optran 1 1 1 10n 60u 20u

op
let running = v(lib_aux1) gt 0.4 and v(lib_main) gt 0.4 and v(lib_int) gt 0.4
if running
else
  echo "error: the bias is off in the operating point"
  quit 1
end
let vl = vector(3)
let vl[0] = v(lip)
let vl[1] = v(lin)
let vl[2] = v(lout) - v(lref)
echo "integrator outputs and out - ref in v: $&vl"
let loop_settled = v(lip) ge 0.4 and v(lin) ge 0.4 and v(lip) le v(vdd) - 0.4 and v(lin) le v(vdd) - 0.4 and abs(v(lout) - v(lref)) le 0.2
if loop_settled
else
  echo "error: the offset-correction loop has not settled in the operating point"
  quit 1
end

* every generator's own density at the output, past 50 khz so that the chopping frequency
* lies inside the grid. with a summary the analysis leaves two plots, the first the densities
noise v(lout,lref) vsigl dec 10 100 60k 1
setplot noise1
set filetype=ascii
write band.raw

* transfer from the channel's output current to the output
alter vsigl acmag=0
alter iinjl acmag=1
ac dec 10 100 60k
set wr_singlescale
set wr_vecnames
set numdgt=12
let transfer = mag(v(lout,lref))
wrdata inject.txt transfer
.endc

.end
