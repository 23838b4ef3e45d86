* main amplifier as a unity-gain buffer into 20 pF, loop gain by double injection

.include $ROOT/cells/fillin_core.spice
.include $ROOT/cells/amp_core.spice

* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xbias.enh)={vdd} v(xbias.enhb)=0

* the reset driver's level shifter and cross-coupled gates, pointed at their state with rst high
.nodeset v(xamp.xdr.lt)={vdd} v(xamp.xdr.lb)=0 v(xamp.xdr.na)={vdd} v(xamp.xdr.nb)=0
.nodeset v(xamp.xdr.fba)={vdd} v(xamp.xdr.fbb)=0 v(xamp.xdr.da1)=0 v(xamp.xdr.db1)={vdd}

* the core's drivers likewise, with their inputs low
.nodeset v(xfill.xd1.lt)=0 v(xfill.xd1.lb)={vdd} v(xfill.xd1.na)=0 v(xfill.xd1.nb)={vdd}
.nodeset v(xfill.xd1.fba)=0 v(xfill.xd1.fbb)={vdd} v(xfill.xd1.da1)={vdd} v(xfill.xd1.db1)=0
.nodeset v(xfill.xd2.lt)=0 v(xfill.xd2.lb)={vdd} v(xfill.xd2.na)=0 v(xfill.xd2.nb)={vdd}
.nodeset v(xfill.xd2.fba)=0 v(xfill.xd2.fbb)={vdd} v(xfill.xd2.da1)={vdd} v(xfill.xd2.db1)=0
.nodeset v(xfill.xds.lt)=0 v(xfill.xds.lb)={vdd} v(xfill.xds.na)=0 v(xfill.xds.nb)={vdd}
.nodeset v(xfill.xds.fba)=0 v(xfill.xds.fbb)={vdd} v(xfill.xds.da1)={vdd} v(xfill.xds.db1)=0

* the deck has no transient of its own, so the method serves only the transient operating point:
* trapezoidal steps leave ringing capacitor currents in its last point, which the ammeters below
* read as bias current (1.9 uA on the main output at slow, where the operating point gives 0.72)
.option method=gear

vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}
vcm cm 0 {vcm}

ren vlogic en 2k
xbias vdd 0 en ibm iba1 iba2 ibi ibc bias

* ammeters on the bias outputs
vmain ibm ib_main 0
vaux1 iba1 ib_aux1 0
vaux2 iba2 ib_aux2 0
vint ibi ib_int 0
vcor ibc ib_cor 0

* choppers static, channel 1 selected, integrator in reset
rch1 ch1 0 1.5k
rch2 ch2 0 1.5k
rsel sel 0 1.5k
rrst vlogic rst 1.5k

* amplifier with its real loads
rinp cm inp 1k
xfill inp inn ch1 ch2 sel intp intn ib_aux1 ib_aux2 vdd vlogic 0 fillin_core
xamp inp inn out intp intn rst ib_main ib_int ib_cor vdd vlogic 0 amp_core
xwinn inn 0 cparasitic c=20f
cload out 0 20p

* loop broken between out and inn
vinj inn out dc 0 ac 0
iinj 0 out dc 0 ac 0

.control
* when plain iteration, gmin and source stepping all fail (the slow corner with the drawn core), the
* operating point is found by a 60 us transient with the supplies ramped from zero over 20 us
optran 1 1 1 10n 60u 20u
set num_threads=1

* the bias must run in the operating point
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
echo "buffer output in v: $&v(out)"

alter vinj acmag=1
ac dec 50 10 1g
let tv = -v(out)/v(inn)
set tvplot = $curplot
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10 1g
let ti = -(1 + i(vinj))/i(vinj)
let tv = {$tvplot}.tv
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata buffer.txt tv ti
.endc

.end
