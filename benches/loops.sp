* common-mode loops of the auxiliary channels and the integrator, and the integrator's own loop
.include $ROOT/cells/fillin_core.spice

vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}
vcm cm 0 {vcm}

ren vlogic en 2k
* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xbias.enh)={vdd} v(xbias.enhb)=0
xbias vdd 0 en ibm iba1 iba2 ibi ibc bias

* ammeters on the bias outputs
vmain ibm ib_main 0
vaux1 iba1 ib_aux1 0
vaux2 iba2 ib_aux2 0
vint ibi ib_int 0
vcor ibc ib_cor 0

* choppers static, channel 1 selected, integrator running
rch1 ch1 0 1.5k
rch2 ch2 0 1.5k
rsel sel 0 1.5k
rrst rst 0 1.5k

* channel inputs from the bench source and the gain network's resistance.
* the auxiliary loop through the main amplifier is left open, so the integrator
* gets its dc point from the fixture below.
rinp cm inp 1k
rinn cm inn 9k

* the fill-in core is built here from its leaf cells with the same connections,
* because its channels tie their sense ports to their outputs inside the cell
xd1 ch1 p1s p1sb p1x p1xb vdd vlogic 0 switch_driver
xd2 ch2 p2s p2sb p2x p2xb vdd vlogic 0 switch_driver
xds sel s2 s2b s1 s1b vdd vlogic 0 switch_driver

* the drivers are latches, pointed at their state with the inputs low
.nodeset v(xd1.lt)=0 v(xd1.lb)={vdd} v(xd1.na)=0 v(xd1.nb)={vdd} v(xd1.fba)=0 v(xd1.fbb)={vdd} v(xd1.da1)={vdd} v(xd1.db1)=0
.nodeset v(xd2.lt)=0 v(xd2.lb)={vdd} v(xd2.na)=0 v(xd2.nb)={vdd} v(xd2.fba)=0 v(xd2.fbb)={vdd} v(xd2.da1)={vdd} v(xd2.db1)=0
.nodeset v(xds.lt)=0 v(xds.lb)={vdd} v(xds.na)=0 v(xds.nb)={vdd} v(xds.fba)=0 v(xds.fbb)={vdd} v(xds.da1)={vdd} v(xds.db1)=0

* one tail reference for both channels
xt ib_aux1 ib_aux2 tg vdd 0 aux_tail

* channel 1, selected
xci1 inp inn a1p a1n p1s p1x 0 chopper
xa1 a1p a1n o1p o1n sen1p sen1n ib_aux1 tg vdd 0 aux_ota
xco1 o1p o1n c1p c1n p1xb p1sb 0 chopper
vsen1p sen1p o1p dc 0 ac 0
vsen1n sen1n o1n dc 0 ac 0
isen1p 0 o1p dc 0 ac 0
isen1n 0 o1n dc 0 ac 0

* channel 2, on its dummy
xci2 inp inn a2p a2n p2s p2x 0 chopper
xa2 a2p a2n o2p o2n sen2p sen2n ib_aux2 tg vdd 0 aux_ota
xco2 o2p o2n c2p c2n p2xb p2sb 0 chopper
vsen2p sen2p o2p dc 0 ac 0
vsen2n sen2n o2n dc 0 ac 0
isen2p 0 o2p dc 0 ac 0
isen2n 0 o2n dc 0 ac 0

xmux c1p c1n c2p c2n intp intn d1p d1n d2p d2n s1 s2 0 fillin_mux

* estimated wire loads of the core
xw1 a1p 0 cparasitic c=5f
xw2 a1n 0 cparasitic c=5f
xw3 a2p 0 cparasitic c=5f
xw4 a2n 0 cparasitic c=5f
xw5 c1p 0 cparasitic c=10f
xw6 c1n 0 cparasitic c=10f
xw7 c2p 0 cparasitic c=10f
xw8 c2n 0 cparasitic c=10f
xw9 intp 0 cparasitic c=20f
xw10 intn 0 cparasitic c=20f

* integrator, capacitor and sense ports broken out
xdr rst rh rhb rl rlb vdd vlogic 0 switch_driver
.nodeset v(xdr.lt)=0 v(xdr.lb)={vdd} v(xdr.na)=0 v(xdr.nb)={vdd} v(xdr.fba)=0 v(xdr.fbb)={vdd} v(xdr.da1)={vdd} v(xdr.db1)=0
xint intp intn ip in capp capn senp senn rh ib_int vdd 0 integrator
vcapp capp ip dc 0 ac 0
vcapn capn in dc 0 ac 0 180
icapp 0 ip dc 0 ac 0
icapn 0 in dc 0 ac 0 180
vsenp senp ip dc 0 ac 0
vsenn senn in dc 0 ac 0
isenp 0 ip dc 0 ac 0
isenn 0 in dc 0 ac 0

* 1 gohm beside each integrating capacitor gives the integrator a dc point and is
* 20 times the capacitor's impedance at 100 hz. it sits on the loaded side of the
* break, so the measured loop includes it.
rfp capp intn 1g
rfn capn intp 1g

* correction transconductor into the main amplifier's folding nodes
xcor in ip cb ca ib_cor vdd 0 cor_ota
rmp cm mp 1k
rref cm ref 100
xmain mp mn out ca cb ib_main vdd 0 main_amp
xgain out mn ref 0 gain_network
cload out 0 20p
xw14 mn 0 cparasitic c=20f

* amp_core's wire loads
xw11 ca 0 cparasitic c=10f
xw12 cb 0 cparasitic c=10f
xw13 out 0 cparasitic c=50f
xw19 ip 0 cparasitic c=44f
xw20 in 0 cparasitic c=44f
xw21 rh 0 cparasitic c=22f
xw22 rhb 0 cparasitic c=1f
xw23 rl 0 cparasitic c=1f
xw24 rlb 0 cparasitic c=1f

* offset-correction loop, a second copy with the loop closed through the main amplifier
* and the gain network into the core's inputs, broken at cor_ota's inputs. the core
* takes the same static clocks, so channel 1 drives the integrator.
xbl vdd 0 en lib_main lib_aux1 lib_aux2 lib_int lib_cor bias
.nodeset v(xbl.enh)={vdd} v(xbl.enhb)=0
xfl lp ln ch1 ch2 sel lintp lintn lib_aux1 lib_aux2 vdd vlogic 0 fillin_core
* its drivers likewise, by their schematic names, which the bench tool maps onto the extraction
.nodeset v(xfl.xd1.lt)=0 v(xfl.xd1.lb)={vdd} v(xfl.xd1.na)=0 v(xfl.xd1.nb)={vdd} v(xfl.xd1.fba)=0 v(xfl.xd1.fbb)={vdd} v(xfl.xd1.da1)={vdd} v(xfl.xd1.db1)=0
.nodeset v(xfl.xd2.lt)=0 v(xfl.xd2.lb)={vdd} v(xfl.xd2.na)=0 v(xfl.xd2.nb)={vdd} v(xfl.xd2.fba)=0 v(xfl.xd2.fbb)={vdd} v(xfl.xd2.da1)={vdd} v(xfl.xd2.db1)=0
.nodeset v(xfl.xds.lt)=0 v(xfl.xds.lb)={vdd} v(xfl.xds.na)=0 v(xfl.xds.nb)={vdd} v(xfl.xds.fba)=0 v(xfl.xds.fbb)={vdd} v(xfl.xds.da1)={vdd} v(xfl.xds.db1)=0
xdrl rstl lrh lrhb lrl lrlb vdd vlogic 0 switch_driver
xintl lintp lintn lip lin lip lin lip lin lrh lib_int vdd 0 integrator
* 1 gohm beside each of its integrating capacitors as well, about 900 times their impedance
* at 5 kHz, so the loop keeps a finite dc gain. without it the released loop's operating
* point hung on the loop's whole gain and failed at one corner or another as the netlist's
* order changed (at slow once the tail line carried its MIM decoupling)
rlfp lip lintn 1g
rlfn lin lintp 1g
vlbp lcp lip dc 0 ac 0
vlbn lcn lin dc 0 ac 0 180
ilbp 0 lip dc 0 ac 0
ilbn 0 lin dc 0 ac 0 180
xcorl lcn lcp lcb lca lib_cor vdd 0 cor_ota
rlp cm lp 1k
rlref cm lref 100
xmainl lp ln lout lca lcb lib_main vdd 0 main_amp
xgainl lout ln lref 0 gain_network
cloadl lout 0 20p
xw18 ln 0 cparasitic c=20f

* amp_core's wire loads
xw15 lca 0 cparasitic c=10f
xw16 lcb 0 cparasitic c=10f
xw17 lout 0 cparasitic c=50f
xw25 lip 0 cparasitic c=44f
xw26 lin 0 cparasitic c=44f
xw27 lrh 0 cparasitic c=22f
xw28 lrhb 0 cparasitic c=1f
xw29 lrl 0 cparasitic c=1f
xw30 lrlb 0 cparasitic c=1f

* the closed loop found an operating point of its own at some corners only, and slowly.
* held=1 keeps this copy's integrator in reset while the other loops are measured.
* presettle=1 releases it at 1 us and lets the loop settle in a transient, whose settled
* nodes then point the operating point of its own loop-gain runs.
.param held=1 presettle=0 ns_ip=1.4 ns_in=1.4 ns_intp=1.4 ns_intn=1.4 ns_ca=0.3 ns_cb=0.3 ns_out={vcm} ns_o1=0.7 ns_da=2 ns_tail=2 ns_nz=0.9
.param ns_d1=1.4 ns_d2=1.4 ns_ld1=1.4 ns_ld2=1.4
vrstl rstlr 0 pwl(0 {vlogic*max(held, presettle)} 1u {vlogic*max(held, presettle)} 1.002u {vlogic*held*(1-presettle)})
rrstl rstlr rstl 1.5k
* its reset driver, high until released
.nodeset v(xdrl.lt)={vdd*max(held, presettle)} v(xdrl.lb)={vdd*(1-max(held, presettle))} v(xdrl.na)={vdd*max(held, presettle)} v(xdrl.nb)={vdd*(1-max(held, presettle))}
.nodeset v(xdrl.fba)={vdd*max(held, presettle)} v(xdrl.fbb)={vdd*(1-max(held, presettle))} v(xdrl.da1)={vdd*(1-max(held, presettle))} v(xdrl.db1)={vdd*max(held, presettle)}
.nodeset v(lip)={ns_ip} v(lin)={ns_in} v(lintp)={ns_intp} v(lintn)={ns_intn} v(lca)={ns_ca} v(lcb)={ns_cb} v(lout)={ns_out} v(ln)={ns_out}
* and the main amplifier's own nodes, without which the released loop's operating point failed
* once the amplifier's pair and sinks grew
.nodeset v(xmainl.o1)={ns_o1} v(xmainl.da)={ns_da} v(xmainl.tail)={ns_tail} v(xmainl.nz)={ns_nz}
* the dummy loads of both copies float in the operating point, behind switches that are off
* with no dc path, so every node gets one. their centres are pointed as well, because the
* released loop's operating point diverges on them otherwise.
.options rshunt=1e12
.nodeset v(d1p)={ns_d1} v(d1n)={ns_d1} v(xmux.m1)={ns_d1} v(d2p)={ns_d2} v(d2n)={ns_d2} v(xmux.m2)={ns_d2}
.nodeset v(xfl.d1p)={ns_ld1} v(xfl.d1n)={ns_ld1} v(xfl.xmux.m1)={ns_ld1} v(xfl.d2p)={ns_ld2} v(xfl.d2n)={ns_ld2} v(xfl.xmux.m2)={ns_ld2}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* offset-correction loop settles from its integrator's reset
alterparam held=0
alterparam presettle=1
reset
tran 1u 400u 0 2u
let last = length(time) - 1
let s_ip = v(lip)[last]
let s_in = v(lin)[last]
let s_intp = v(lintp)[last]
let s_intn = v(lintn)[last]
let s_ca = v(lca)[last]
let s_cb = v(lcb)[last]
let s_out = v(lout)[last]
let s_o1 = v(xmainl.o1)[last]
let s_da = v(xmainl.da)[last]
let s_tail = v(xmainl.tail)[last]
let s_nz = v(xmainl.nz)[last]
let s_d1 = (v(d1p)[last] + v(d1n)[last])/2
let s_d2 = (v(d2p)[last] + v(d2n)[last])/2
let s_ld1 = (v(xfl.d1p)[last] + v(xfl.d1n)[last])/2
let s_ld2 = (v(xfl.d2p)[last] + v(xfl.d2n)[last])/2
echo "offset-correction loop settled in v: ip $&s_ip in $&s_in intp $&s_intp intn $&s_intn ca $&s_ca cb $&s_cb out $&s_out, dummies $&s_d1 $&s_d2 $&s_ld1 $&s_ld2"
set settled = ( ns_ip=$&s_ip ns_in=$&s_in ns_intp=$&s_intp ns_intn=$&s_intn ns_ca=$&s_ca ns_cb=$&s_cb ns_out=$&s_out ns_d1=$&s_d1 ns_d2=$&s_d2 ns_ld1=$&s_ld1 ns_ld2=$&s_ld2 ns_o1=$&s_o1 ns_da=$&s_da ns_tail=$&s_tail ns_nz=$&s_nz )

* the other loops, with this copy held in reset
alterparam held=1
alterparam presettle=0
reset

* the bias must run and the integrator must sit off its rails
op
let ib = vector(5)
let ib[0] = i(vmain)
let ib[1] = i(vaux1)
let ib[2] = i(vaux2)
let ib[3] = i(vint)
let ib[4] = i(vcor)
let ib_ua = ib * 1e6
echo "bias outputs in ua (main aux1 aux2 int cor): $&ib_ua"
if vecmin(ib) lt 0.5u or vecmax(ib) gt 2u
  echo "error: the bias is not running in the operating point"
  quit 1
end
let vo = vector(6)
let vo[0] = v(ip)
let vo[1] = v(in)
let vo[2] = v(o1p)
let vo[3] = v(o1n)
let vo[4] = v(o2p)
let vo[5] = v(o2n)
echo "integrator and channel outputs in v (ip in o1p o1n o2p o2n): $&vo"
if abs(v(ip) - v(in)) gt 0.1 or vecmin(vo) lt 0.4 or vecmax(vo) gt v(vdd) - 0.4
  echo "error: an integrator or channel output is off its common mode in the operating point"
  quit 1
end

* channel 1 common mode, loaded by the integrator
alter vsen1p acmag=1
alter vsen1n acmag=1
ac dec 50 10 1g
let tv = -(v(o1p) + v(o1n))/(v(sen1p) + v(sen1n))
set tvplot = $curplot
alter vsen1p acmag=0
alter vsen1n acmag=0
alter isen1p acmag=1
alter isen1n acmag=1
ac dec 50 10 1g
let iavg = (i(vsen1p) + i(vsen1n))/2
let ti = -(1 + iavg)/iavg
let tv = {$tvplot}.tv
wrdata aux_sel.txt tv ti
alter isen1p acmag=0
alter isen1n acmag=0

* channel 2 common mode, loaded by its dummy
alter vsen2p acmag=1
alter vsen2n acmag=1
ac dec 50 10 1g
let tv = -(v(o2p) + v(o2n))/(v(sen2p) + v(sen2n))
set tvplot = $curplot
alter vsen2p acmag=0
alter vsen2n acmag=0
alter isen2p acmag=1
alter isen2n acmag=1
ac dec 50 10 1g
let iavg = (i(vsen2p) + i(vsen2n))/2
let ti = -(1 + iavg)/iavg
let tv = {$tvplot}.tv
wrdata aux_desel.txt tv ti
alter isen2p acmag=0
alter isen2n acmag=0

* integrator common mode
alter vsenp acmag=1
alter vsenn acmag=1
ac dec 50 10 1g
let tv = -(v(ip) + v(in))/(v(senp) + v(senn))
set tvplot = $curplot
alter vsenp acmag=0
alter vsenn acmag=0
alter isenp acmag=1
alter isenn acmag=1
ac dec 50 10 1g
let iavg = (i(vsenp) + i(vsenn))/2
let ti = -(1 + iavg)/iavg
let tv = {$tvplot}.tv
wrdata int_cmfb.txt tv ti
alter isenp acmag=0
alter isenn acmag=0

* integrator differential loop through its capacitors, opposite injections
alter vcapp acmag=1
alter vcapn acmag=1
ac dec 50 10 1g
let tv = -(v(ip) - v(in))/(v(capp) - v(capn))
set tvplot = $curplot
alter vcapp acmag=0
alter vcapn acmag=0
alter icapp acmag=1
alter icapn acmag=1
ac dec 50 10 1g
let idiff = (i(vcapp) - i(vcapn))/2
let ti = -(1 + idiff)/idiff
let tv = {$tvplot}.tv
wrdata int_pm.txt tv ti
alter icapp acmag=0
alter icapn acmag=0

* offset-correction loop, released, from its settled nodes
foreach setting $settled
  alterparam $setting
end
alterparam held=0
reset
op
let vl = vector(3)
let vl[0] = v(lip)
let vl[1] = v(lin)
let vl[2] = v(lout) - v(lref)
echo "offset-correction loop, integrator outputs and out - ref in v: $&vl"
* written as a pass condition, because a condition on vectors that a failed operating point
* left undefined reads as false
let loop_settled = v(lip) ge 0.4 and v(lin) ge 0.4 and v(lip) le v(vdd) - 0.4 and v(lin) le v(vdd) - 0.4 and abs(v(lout) - v(lref)) le 0.2
if loop_settled
else
  echo "error: the offset-correction loop has not settled in the operating point"
  quit 1
end

* opposite injections at cor_ota's inputs
alter vlbp acmag=1
alter vlbn acmag=1
ac dec 25 1 100meg
let tv = -(v(lip) - v(lin))/(v(lcp) - v(lcn))
set tvplot = $curplot
alter vlbp acmag=0
alter vlbn acmag=0
alter ilbp acmag=1
alter ilbn acmag=1
ac dec 25 1 100meg
let idiff = (i(vlbp) - i(vlbn))/2
let ti = -(1 + idiff)/idiff
let tv = {$tvplot}.tv
wrdata aux_loop.txt tv ti
.endc

.end
