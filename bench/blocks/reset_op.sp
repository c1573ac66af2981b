reset loop operating point at 0, +5 and -5 nA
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

vret iin iret 0
vsettle settle 0 0
xdut vint iret vref vref ibias settle vdd 0 reset_loop

* start near the expected solution, because the loop holds two integrators behind TOhm nodes
.nodeset v(vint)={vdd/2} v(iin)=0.5 v(a1p)=0 v(a1g)=0
.nodeset v(xdut.vh)={vdd/2+vhs} v(xdut.x)={vdd/2} v(xdut.sum)={vdd/2} v(xdut.xamp.d2)=0.6
.nodeset v(xdut.xret.vb)={vdd/2+vbs} v(xdut.xret.gnf)={vdd/2+0.45+vbs} v(xdut.xret.gpf)={vdd/2-0.35+vbs}
.nodeset v(xdut.xret.dn)={0.33+dns} v(xdut.xret.dp)={vdd-0.67+dps} v(xdut.xret.o1)={vdd-1.05}
.nodeset v(xdut.xret.ga)={vdd/2+0.48+vhs} v(xdut.xret.gb)={vdd/2+0.48} v(xdut.xret.tail)=0.3
.nodeset v(xdut.xbias.p1)={vdd/2-0.7} v(xdut.xbias.p2)={vdd/2+0.13} v(xdut.xbias.p3)={vdd/2-0.52}
.nodeset v(xdut.xbias.p4)={vdd/2+0.3} v(xdut.vgr)={vdd/2-0.35} v(xdut.pt)={vdd-0.9}
.nodeset v(xdut.nt)=0.44 v(ibias)=0.62

.control
* each dc point gets nodesets near its own solution, because a sweep or a bare
* restart from the zero-input solution does not converge at every corner. The -5 nA
* point is retried once with the buffer output 50 mV higher, which ff at 70 C needs.
save vint vref xdut.vh xdut.x vdd#branch vret#branch

destroy all
let err = 1e9
op
let err = (v(vint) - v(vref))*1000
let vh = v(xdut.vh)
let vhx = (v(xdut.vh) - v(xdut.x))*1000
let iret = i(vret)*1e9
let idd = -i(vdd)*1e6
let abserr = abs(err)
set err_zero = $&abserr
echo "vint_err_zero_mv = $&err"
echo "vh_zero_v = $&vh"
echo "vh_x_zero_mv = $&vhx"
echo "ireturn_zero_na = $&iret"
echo "idd_zero_ua = $&idd"

alterparam idcv=5n
alterparam vhs=0.105
alterparam dns=0.1
alterparam dps=0.1
alterparam vbs=-0.1
reset
destroy all
let err = 1e9
op
let err = (v(vint) - v(vref))*1000
let vh = v(xdut.vh)
let vhx = (v(xdut.vh) - v(xdut.x))*1000
let iret = i(vret)*1e9
let idd = -i(vdd)*1e6
let abserr = abs(err)
set err_p5n = $&abserr
echo "vint_err_p5n_mv = $&err"
echo "vh_p5n_v = $&vh"
echo "vh_x_p5n_mv = $&vhx"
echo "ireturn_p5n_na = $&iret"
echo "idd_p5n_ua = $&idd"

alterparam idcv=-5n
alterparam vhs=-0.105
alterparam dns=-0.05
alterparam dps=-0.1
alterparam vbs=0.1
reset
destroy all
let err = 1e9
op
let err = (v(vint) - v(vref))*1000
if abs(err) > 50
  alterparam vbs=0.15
reset
  destroy all
  let err = 1e9
  op
  let err = (v(vint) - v(vref))*1000
end
let vh = v(xdut.vh)
let vhx = (v(xdut.vh) - v(xdut.x))*1000
let iret = i(vret)*1e9
let idd = -i(vdd)*1e6
let abserr = abs(err)
set err_n5n = $&abserr
echo "vint_err_n5n_mv = $&err"
echo "vh_n5n_v = $&vh"
echo "vh_x_n5n_mv = $&vhx"
echo "ireturn_n5n_na = $&iret"
echo "idd_n5n_ua = $&idd"

let worst = $err_zero
if $err_p5n > worst
  let worst = $err_p5n
end
if $err_n5n > worst
  let worst = $err_n5n
end
echo "vint_err_mv = $&worst"
.endc
.end
