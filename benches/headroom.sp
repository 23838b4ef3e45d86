* saturation headroom of the signal path at the operating point

* the auxiliary transconductors are placed here directly and not through fillin_core.
* once fillin_core is drawn, a deck that holds it simulates its extraction, whose
* devices are renumbered and cannot be probed by name.

vsup vdd 0 {vdd}
vlog vlogic 0 {vlogic}
vcm cm 0 {vcm}

* the enable level shifter is bistable in the operating point, so it is pointed at its enabled state
.nodeset v(xbias.enh)={vdd} v(xbias.enhb)=0
ren vlogic en 2k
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

* channel inputs from the bench source and the gain network
rinp cm inp 1k

* fill-in core from its leaf cells, with the connections of fillin_core
xd1 ch1 p1s p1sb p1x p1xb vdd vlogic 0 switch_driver
xd2 ch2 p2s p2sb p2x p2xb vdd vlogic 0 switch_driver
xds sel s2 s2b s1 s1b vdd vlogic 0 switch_driver
xt ib_aux1 ib_aux2 tg vdd 0 aux_tail
xci1 inp inn a1p a1n p1s p1x 0 chopper
xa1 a1p a1n o1p o1n o1p o1n ib_aux1 tg vdd 0 aux_ota
xco1 o1p o1n c1p c1n p1xb p1sb 0 chopper
xci2 inp inn a2p a2n p2s p2x 0 chopper
xa2 a2p a2n o2p o2n o2p o2n ib_aux2 tg vdd 0 aux_ota
xco2 o2p o2n c2p c2n p2xb p2sb 0 chopper
xmux c1p c1n c2p c2n intp intn d1p d1n d2p d2n s1 s2 0 fillin_mux

* integrator with 1 gohm beside each integrating capacitor, so that its dc gain is finite.
* the offset-correction loop stays closed through the main amplifier and the gain network,
* which sets the integrator's outputs.
xdr rst rh rhb rl rlb vdd vlogic 0 switch_driver
xint intp intn ip in ip in ip in rh ib_int vdd 0 integrator
rfp ip intn 1g
rfn in intp 1g

* correction into the main amplifier, which runs at its gain of 10 into 20 pF
xcor in ip cb ca ib_cor vdd 0 cor_ota
rref cm ref 100
xmain inp inn out ca cb ib_main vdd 0 main_amp
xgain out inn ref 0 gain_network
cload out 0 20p

* the deck has no transient of its own, so gear serves only the transient operating point,
* which stopped with trapezoidal steps (timestep too small) at fast with vcm 1.0 v
.options method=gear

.control
set num_threads=1

* when plain iteration, gmin and source stepping all fail, the operating point is found by a
* transient with the supplies ramped from zero, as the whole-circuit benches start
optran 1 1 1 10n 60u 20u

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

* devices meant to be saturated; a probe that fails leaves the sentinel, which the script refuses.
* excluded are the switches and the devices in triode by design: the integrator's reset
* switches xint.xsr1 and xint.xsr2, and main_amp's power-down hold xmain.xpdn, xpdu, xpdip,
* xpdin, xpdo and xpdt, which are pulled to a rail while the amplifier runs.
shell rm -f headroom.txt
foreach device xt.xn1 xt.xn2 xa1.xmb xa1.xmbt xa1.xmbp xa1.xmnc xa1.xmr1 xa1.xmr2 xa1.xm3 xa1.xm4 xa1.xm5 xa1.xm6 xa1.xmct xa1.xm11a xa1.xm11b xa1.xm12 xa2.xmb xa2.xmbt xa2.xmbp xa2.xmnc xa2.xmr1 xa2.xmr2 xa2.xm3 xa2.xm4 xa2.xm5 xa2.xm6 xa2.xmct xa2.xm11a xa2.xm11b xa2.xm12 xmain.xmb xmain.xmbt xmain.xmbp xmain.xmnc xmain.xm3 xmain.xm4 xmain.xm5 xmain.xm6 xmain.xm11 xint.xmb xint.xmbt xint.xmbp xint.xmnc xint.xmr1 xint.xmr2 xint.xmt xint.xm1 xint.xm2 xint.xm7 xint.xm8 xint.xm9 xint.xm10 xint.xmct xint.xm11a xint.xm11b xint.xm12 xint.xm16 xcor.xmb xcor.xmbt
  let vds = 1e3
  let vdss = 1e3
  let vds = @n.{$device}.nsg13_hv_nmos[vds]
  let vdss = @n.{$device}.nsg13_hv_nmos[vdss]
  echo "$device nmos $&vds $&vdss" >> headroom.txt
end
foreach device xt.xmd xa1.xmpt xa1.xmpc xa1.xmbn xa1.xmbr xa1.xmt xa1.xm1 xa1.xm2 xa1.xm7 xa1.xm8 xa1.xm9 xa1.xm10 xa1.xm13 xa1.xm14 xa2.xmpt xa2.xmpc xa2.xmbn xa2.xmbr xa2.xmt xa2.xm1 xa2.xm2 xa2.xm7 xa2.xm8 xa2.xm9 xa2.xm10 xa2.xm13 xa2.xm14 xmain.xmpt xmain.xmpc xmain.xmbn xmain.xmt xmain.xm1 xmain.xm2 xmain.xm7 xmain.xm8 xmain.xm9 xmain.xm10 xmain.xm12 xint.xmpt xint.xmpc xint.xmbn xint.xmbr xint.xm3 xint.xm4 xint.xm5 xint.xm6 xint.xm13 xint.xm14 xint.xm15 xcor.xmpt xcor.xmta xcor.xmtb xcor.xm1 xcor.xm2 xcor.xm3 xcor.xm4
  let vds = 1e3
  let vdss = 1e3
  let vds = @n.{$device}.nsg13_hv_pmos[vds]
  let vdss = @n.{$device}.nsg13_hv_pmos[vdss]
  echo "$device pmos $&vds $&vdss" >> headroom.txt
end
.endc

.end
