small-signal blocks of the fill-in model: main path, correction transconductor, cint and one channel's noise

vsup vdd 0 {vdd}
vcm cm 0 {vcm}
vlog vlogic 0 {vlogic}

* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xb.enh)={vdd} v(xb.enhb)=0
ren vlogic en 2k
xb vdd 0 en ib_main ib_aux1 ib_aux2 ib_int ib_cor bias

* main amplifier at its gain of 10 into 20 pF, fed through the bench source's 1 kohm
vsig sig cm dc 0 ac 1
rsig sig inp 1k
rref cm ref 100
xmain inp inn out cbx cax ib_main vdd 0 main_amp
xgain out inn ref 0 gain_network
cload out 0 20p

* correction transconductor into the folding nodes through ammeters, its inputs on the integrator's
* outputs through sources that carry the test signal of Gm_cor alone
vca ca cax 0
vcb cb cbx 0
vcorp ip cinp dc 0 ac 0
vcorn in cinn dc 0 ac 0
xcor cinn cinp cb ca ib_cor vdd 0 cor_ota

* the integrator sets the correction inputs' level; 1 gohm beside each capacitor holds its dc point,
* since no channel drives it here
xint intp intn ip in ip in ip in 0 ib_int vdd 0 integrator
rfp ip intn 1g
rfn in intp 1g

* one integrating capacitor alone, for cint
vcint cint 0 dc 0 ac 1
xcint cint 0 cap_cmim w=141u l=141u

* one channel with its choppers static, into a noiseless differential load of twice 1/gm_int.
* its source resistances are noiseless because their noise is not the channel's
vn nsig cm dc 0 ac 1
rnp nsig ninp 1k noisy=0
rnn cm ninn 9k noisy=0
xci ninp ninn nap nan vdd 0 0 chopper
xt ib_aux1 ib_aux2 tg vdd 0 aux_tail
xa nap nan nop non nop non ib_aux1 tg vdd 0 aux_ota
xco nop non ncp ncn vdd 0 0 chopper
rnl ncp ncn 40k noisy=0
xla2 ib_aux2 ib_aux2 0 0 sg13_hv_nmos w=1.5u l=8u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

op
let running = v(ib_main) gt 0.4 and v(ib_aux1) gt 0.4 and v(ib_int) gt 0.4 and v(ib_cor) gt 0.4
if running
else
  echo "error: the bias is off in the operating point"
  quit 1
end
let gm1 = (@n.xmain.xm1.nsg13_hv_pmos[gm] + @n.xmain.xm2.nsg13_hv_pmos[gm]) / 2
let vint_cm = (v(ip) + v(in)) / 2
set gm1 = "$&gm1"
set vint_cm = "$&vint_cm"

* closed-loop transfer of the main path
ac dec 40 100 2meg
let error = (v(inp) - v(inn)) / (v(inp) - v(ref))
let gain = (v(out) - v(ref)) / (v(inp) - v(ref))
wrdata model_loop.txt error gain
let cint_f = imag(-i(vcint)) / (2 * pi * frequency)
let cint = cint_f[0]
set cint = "$&cint"

* correction transconductance, differential current into the folding nodes over the
* integrator's differential output, at low frequency
alter @vcorp[acmag] = 0.5
alter @vcorn[acmag] = -0.5
ac lin 1 10 10
let gm_cor = abs(i(vca) - i(vcb))
set gm_cor = "$&gm_cor"

* one channel's input-referred noise at the chopping frequency
noise v(ncp,ncn) vn lin 1 50k 50k
let vn_channel = inoise_spectrum
set vn_channel = "$&vn_channel"

echo "gm1 $gm1 gm_cor $gm_cor cint $cint vn_channel $vn_channel vint_cm $vint_cm" > model_blocks.txt
.endc
.end
