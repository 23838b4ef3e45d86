* input-referred white noise at the chopping frequency
* an estimate from .noise with the choppers held static, since ngspice has no periodic noise analysis

.include $ROOT/cells/fillin_core.spice

vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}
vcm cm 0 {vcm}

* the enable level shifters are bistable in the operating point, so they are pointed at their enabled state
.nodeset v(xbias.enh)={vdd} v(xbias.enhb)=0 v(xbiasi.enh)={vdd} v(xbiasi.enhb)=0

* the core's drivers are latches too, pointed at their static states (ch1 and ch2 high, sel low);
* signoff renames these to the drawn core's flat nets (xfill.xd1_lt) when the deck holds the extraction
.nodeset v(xfill.xd1.lt)={vdd} v(xfill.xd1.lb)=0 v(xfill.xd1.na)={vdd} v(xfill.xd1.nb)=0
.nodeset v(xfill.xd1.fba)={vdd} v(xfill.xd1.fbb)=0 v(xfill.xd1.da1)=0 v(xfill.xd1.db1)={vdd}
.nodeset v(xfill.xd2.lt)={vdd} v(xfill.xd2.lb)=0 v(xfill.xd2.na)={vdd} v(xfill.xd2.nb)=0
.nodeset v(xfill.xd2.fba)={vdd} v(xfill.xd2.fbb)=0 v(xfill.xd2.da1)=0 v(xfill.xd2.db1)={vdd}
.nodeset v(xfill.xds.lt)=0 v(xfill.xds.lb)={vdd} v(xfill.xds.na)=0 v(xfill.xds.nb)={vdd}
.nodeset v(xfill.xds.fba)=0 v(xfill.xds.fbb)={vdd} v(xfill.xds.da1)={vdd} v(xfill.xds.db1)=0

* with the choppers static, one channel's dummy load and its centre capacitor hang on switches
* that are off and have no dc path, so every node gets one. the deck has no transient of its own,
* so Gear serves only the transient operating point, which stopped with trapezoidal steps
* (timestep too small) on the schematic core
.options rshunt=1e12 method=gear

* bias
ren vlogic en 2k
xbias vdd 0 en ib_main ib_aux1 ib_aux2 ib_int ib_cor bias
xlm ib_main ib_main 0 0 sg13_hv_nmos w=1u l=4u

* inputs, with the amplifier output held at the common mode
* the bench source resistances are noiseless because their noise is not the amplifier's
vsig cm inp0 dc 0 ac 1
rinp inp0 inp 1k noisy=0
vout out 0 {vcm}
rref cm ref 100 noisy=0
xgain out inn ref 0 gain_network

* channel 1 selected, both choppers straight
rch1 vlogic ch1 1k
rch2 vlogic ch2 1k
rsel sel 0 1k
xfill inp inn ch1 ch2 sel intp intn ib_aux1 ib_aux2 vdd vlogic 0 fillin_core

* integrator and its load, with amp_core's wire loads
* the 1 gohm resistors beside the capacitors give the integrator a dc operating point.
* they are noiseless and 1e4 above the capacitors' impedance at 50 khz.
rrst rst 0 1k
xdr rst rh rhb rl rlb vdd vlogic 0 switch_driver
xint intp intn ip in ip in ip in rh ib_int vdd 0 integrator
rdcp ip intn 1g noisy=0
rdcn in intp 1g noisy=0
xwip ip 0 cparasitic c=44f
xwin in 0 cparasitic c=44f
xwrh rh 0 cparasitic c=22f

* correction outputs held at the main amplifier's folding level, 0.24 to 0.37 v over the corners
xcor in ip cb ca ib_cor vdd 0 cor_ota
vca ca 0 0.3
vcb cb 0 0.3

* integrator alone, fed by a noiseless current as the channel's high output impedance does
xbiasi vdd 0 en ib_maini ib_aux1i ib_aux2i ib_inti ib_cori bias
xlmi ib_maini ib_maini 0 0 sg13_hv_nmos w=1u l=4u
xla1i ib_aux1i ib_aux1i 0 0 sg13_hv_nmos w=1u l=4u
xla2i ib_aux2i ib_aux2i 0 0 sg13_hv_nmos w=1u l=4u
iint intni intpi dc 0 ac 1
xwpi intpi 0 cparasitic c=20f
xwni intni 0 cparasitic c=20f
xdri rst rhi rhbi rli rlbi vdd vlogic 0 switch_driver
xinti intpi intni ipi ini ipi ini ipi ini rhi ib_inti vdd 0 integrator
rdcpi ipi intni 1g noisy=0
rdcni ini intpi 1g noisy=0
xwipi ipi 0 cparasitic c=44f
xwini ini 0 cparasitic c=44f
xwrhi rhi 0 cparasitic c=22f
xcori ini ipi cbi cai ib_cori vdd 0 cor_ota
vcai cai 0 0.3
vcbi cbi 0 0.3

.control
* when plain iteration, gmin and source stepping all fail, the operating point is found by a
* transient with the supplies ramped from zero, as the whole-circuit benches start
optran 1 1 1 10n 60u 20u

* every part is read at the chopping frequency, where the chopped channel's noise lands.
* this overstates the integrator's part, which falls with frequency at baseband.
set f_ch = 50k

* both bias blocks must run in the operating point
op
let running = v(ib_aux1) gt 0.4 and v(ib_int) gt 0.4 and v(ib_inti) gt 0.4
if running
else
  echo "error: a bias block is off in the operating point"
  quit 1
end

* whole chain to the integrator output
noise v(ip,in) vsig lin 1 $f_ch $f_ch
let total = inoise_spectrum
let gain = onoise_spectrum / inoise_spectrum
set total = "$&total"
set gain = "$&gain"

* gain network, its open-circuit noise at inn
noise v(inn) vsig lin 1 $f_ch $f_ch
let part = onoise_spectrum
set gain_part = "$&part"

* integrator output noise over the channel gain
noise v(ipi,ini) iint lin 1 $f_ch $f_ch
let part = onoise_spectrum / $gain
set int_part = "$&part"

* the channel's own part is what the chain adds to the other two
let rest = $total ^ 2 - $gain_part ^ 2 - $int_part ^ 2
if rest gt 0
else
  echo "error: the chain reads no more noise than the gain network and integrator alone"
  quit 1
end

* a silent rppd model reads near zero here, against about 10 nv/rthz of thermal noise
let audible = $gain_part gt 5e-9
if audible
else
  echo "error: the gain network makes no thermal noise"
  quit 1
end

let vn_aux_nv = sqrt(rest) * 1e9
let vn_gain_nv = $gain_part * 1e9
let vn_int_nv = $int_part * 1e9
let vn_nv = sqrt(vn_aux_nv ^ 2 + vn_gain_nv ^ 2 + vn_int_nv ^ 2)
echo "vn_aux_nv = $&vn_aux_nv"
echo "vn_gain_nv = $&vn_gain_nv"
echo "vn_int_nv = $&vn_int_nv"
echo "vn_nv = $&vn_nv"
.endc

.end
