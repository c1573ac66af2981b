h amplifier loop gain by double injection between h_amp's output and h_net's fb
.include $ROOT/spice/reset_loop.sp

* the summing node of h sits behind a few TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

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

* reset_loop flattened, h's own loop broken at its feedback capacitor
xbias ibias x vgr ih pt nt vdd 0 reset_bias
xamp sum vref a ih vdd 0 h_amp
cwa a 0 10f
vinj b a dc 0 ac 1
iinj 0 b dc 0 ac 0
vsense b b2 0
xnet vint vavg sum b2 vgr x clamp 0 h_net
xclamp_source clamp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_replica clamp clamp x 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_return x nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavg vint vavg nt vdd 0 averager
xret a iin vref x ibias pt nt vdd 0 reset_return

* start near the expected solution, because the loop holds two integrators behind TOhm nodes
.nodeset v(vint)={vdd/2} v(iin)=0.5 v(a1p)=0 v(a1g)=0
.nodeset v(a)={vdd/2} v(b)={vdd/2} v(x)={vdd/2} v(sum)={vdd/2} v(xamp.d2)=0.6
.nodeset v(xret.vb)={vdd/2} v(xret.gnf)={vdd/2+0.45} v(xret.gpf)={vdd/2-0.35}
.nodeset v(xret.dn)=0.33 v(xret.dp)={vdd-0.67} v(xret.o1)={vdd-1.05}
.nodeset v(xret.ga)={vdd/2+0.48} v(xret.gb)={vdd/2+0.48} v(xret.tail)=0.3
.nodeset v(xbias.p1)={vdd/2-0.7} v(xbias.p2)={vdd/2+0.13} v(xbias.p3)={vdd/2-0.52}
.nodeset v(xbias.p4)={vdd/2+0.3} v(vgr)={vdd/2-0.35} v(pt)={vdd-0.9}
.nodeset v(nt)=0.44 v(ibias)=0.62

.control
save a b vint vref vinj#branch vsense#branch

* signs as in reset_loop_pm.sp, checked on a single-pole loop
op
let err = (v(vint) - v(vref))*1000
echo "vint_err_mv = $&err"
ac dec 20 1e3 1e9
let tv = -v(a)/v(b)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1e3 1e9
let ti = i(vinj)/i(vsense)
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=last
meas ac phc find tph when tmag=1 fall=last
let pm_hamp_deg = 180 + phc
while pm_hamp_deg > 180
  let pm_hamp_deg = pm_hamp_deg - 360
end
let fc_hamp_mhz = fc/1e6
echo "pm_hamp_deg = $&pm_hamp_deg"
echo "fc_hamp_mhz = $&fc_hamp_mhz"
.endc
.end
