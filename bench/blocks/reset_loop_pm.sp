reset loop gain by double injection at vh, at 0, +5 and -5 nA
.include $ROOT/spice/reset_loop.sp

* the summing node of h sits behind a few TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

* dc input and the nodeset offsets that the +-5 nA points need
.param idcv=0 vhs=0 dns=0 dps=0 vbs=0

vdd vdd 0 {vdd}
vbias vbias 0 {vdd}
vref vref 0 {vdd/2}
vcmi vcmi 0 0.5
vmid vmid 0 {vdd/2}
ib vbias ibias 2u

* stand-in for a1 in a block bench only: gain 1e4, one pole at 3 kHz
ea1 a1g 0 vcmi iin 1e4
ra1 a1g a1p 1meg noisy=0
ca1 a1p 0 53p
eo1 vint vmid a1p 0 1
ci vint iin 0.5p
cs iin 0 2p
idc 0 iin dc {idcv}

* reset_loop flattened so that the loop can be broken between h and the return path
xbias ibias x vgr ih pt nt vdd 0 reset_bias
xamp sum vref a ih vdd 0 h_amp
xnet vint vavg sum a vgr x clamp 0 h_net
xclamp_source clamp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_replica clamp clamp x 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_return x nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavg vint vavg nt vdd 0 averager
cwa a 0 10f
vinj b a dc 0 ac 1
iinj 0 b dc 0 ac 0
vsense b b2 0
xret b2 iin vref x ibias pt nt vdd 0 reset_return

* start near the expected solution, because the loop holds two integrators behind TOhm nodes
.nodeset v(vint)={vdd/2} v(iin)=0.5 v(a1p)=0 v(a1g)=0
.nodeset v(a)={vdd/2+vhs} v(b)={vdd/2+vhs} v(x)={vdd/2} v(sum)={vdd/2} v(xamp.d2)=0.6
.nodeset v(xret.vb)={vdd/2+vbs} v(xret.gnf)={vdd/2+0.45+vbs} v(xret.gpf)={vdd/2-0.35+vbs}
.nodeset v(xret.dn)={0.33+dns} v(xret.dp)={vdd-0.67+dps} v(xret.o1)={vdd-1.05}
.nodeset v(xret.ga)={vdd/2+0.48+vhs} v(xret.gb)={vdd/2+0.48} v(xret.tail)=0.3
.nodeset v(xbias.p1)={vdd/2-0.7} v(xbias.p2)={vdd/2+0.13} v(xbias.p3)={vdd/2-0.52}
.nodeset v(xbias.p4)={vdd/2+0.3} v(vgr)={vdd/2-0.35} v(pt)={vdd-0.9}
.nodeset v(nt)=0.44 v(ibias)=0.62

.control
save a b vint vref vinj#branch vsense#branch

* cph unwraps from 0.01 Hz, so the margin is folded back into one turn.
* tv = -v(a)/v(b) with the voltage injected. ti is the current leaving b towards a over the
* current leaving b towards the return path, with the current injected. These signs give
* exactly 1000/(1 + s 1.1 ms) on a single-pole loop with a 100 Ohm source.
* the -5 nA op is retried once with the buffer output 50 mV higher, which ff at 70 C needs.

op
let err = (v(vint) - v(vref))*1000
echo "vint_err_zero_mv = $&err"
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 0.01 1e6
let tv = -v(a)/v(b)
let hmag = mag(v(a)/v(vint))
meas ac hk find hmag at=1e3
let hz = hmag/hk - sqrt(2)
meas ac fz when hz=0 fall=last

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 1e6
let ti = i(vinj)/i(vsense)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph when tmag=1 fall=last
let pm_zero = 180 + phc
while pm_zero > 180
  let pm_zero = pm_zero - 360
end
let fc_zero = fc
let fz_zero = ac1.fz
let kinv_zero = 1/ac1.hk
echo "fc_zero_hz = $&fc_zero"
echo "pm_zero_deg = $&pm_zero"
echo "fz_zero_hz = $&fz_zero"
echo "h_inverse_k_zero = $&kinv_zero"

alterparam idcv=5n
alterparam vhs=0.105
alterparam dns=0.1
alterparam dps=0.1
alterparam vbs=-0.1
reset
op
let err = (v(vint) - v(vref))*1000
echo "vint_err_p5n_mv = $&err"
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 0.01 1e6
let tv = -v(a)/v(b)
let hmag = mag(v(a)/v(vint))
meas ac hk find hmag at=1e3
let hz = hmag/hk - sqrt(2)
meas ac fz when hz=0 fall=last

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 1e6
let ti = i(vinj)/i(vsense)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph when tmag=1 fall=last
let pm_p5n = 180 + phc
while pm_p5n > 180
  let pm_p5n = pm_p5n - 360
end
let fc_p5n = fc
let fz_p5n = ac3.fz
let kinv_p5n = 1/ac3.hk
echo "fc_p5n_hz = $&fc_p5n"
echo "pm_p5n_deg = $&pm_p5n"
echo "fz_p5n_hz = $&fz_p5n"
echo "h_inverse_k_p5n = $&kinv_p5n"

alterparam idcv=-5n
alterparam vhs=-0.105
alterparam dns=-0.05
alterparam dps=-0.1
alterparam vbs=0.1
reset
let err = 1e9
op
let err = (v(vint) - v(vref))*1000
if abs(err) > 50
  alterparam vbs=0.15
  reset
  let err = 1e9
  op
  let err = (v(vint) - v(vref))*1000
end
echo "vint_err_n5n_mv = $&err"
alter @vinj[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 0.01 1e6
let tv = -v(a)/v(b)
let hmag = mag(v(a)/v(vint))
meas ac hk find hmag at=1e3
let hz = hmag/hk - sqrt(2)
meas ac fz when hz=0 fall=last

alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 0.01 1e6
let ti = i(vinj)/i(vsense)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph when tmag=1 fall=last
let pm_n5n = 180 + phc
while pm_n5n > 180
  let pm_n5n = pm_n5n - 360
end
let fc_n5n = fc
let fz_n5n = ac5.fz
let kinv_n5n = 1/ac5.hk
echo "fc_n5n_hz = $&fc_n5n"
echo "pm_n5n_deg = $&pm_n5n"
echo "fz_n5n_hz = $&fz_n5n"
echo "h_inverse_k_n5n = $&kinv_n5n"

let pm_zero_deg = ac2.pm_zero
let pm_5n_deg = ac4.pm_p5n
if ac6.pm_n5n < ac4.pm_p5n
  let pm_5n_deg = ac6.pm_n5n
end
let fz_hz = ac2.fz_zero
echo "pm_zero_deg = $&pm_zero_deg"
echo "pm_5n_deg = $&pm_5n_deg"
echo "fz_hz = $&fz_hz"
.endc
.end
