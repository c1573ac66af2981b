reset loop noise at 10 kHz with 1 nA dc input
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

* stand-in for a1 in a block bench only: gain 1e4, one pole at 3 kHz, noiseless
ea1 a1g 0 vcmi iin 1e4
ra1 a1g a1p 1meg noisy=0
ca1 a1p 0 53p
eo1 vint vmid a1p 0 1
ci vint iin 0.5p
cs iin 0 2p
idc 0 iin dc 1n ac 1

vsettle settle 0 0
xdut vint iin vref vref ibias settle vdd 0 reset_loop

* start near the expected solution, because the loop holds two integrators behind TOhm nodes
.nodeset v(vint)={vdd/2} v(iin)=0.5 v(a1p)=0 v(a1g)=0
.nodeset v(xdut.vh)={vdd/2+0.05} v(xdut.x)={vdd/2} v(xdut.sum)={vdd/2} v(xdut.xamp.d2)=0.6
.nodeset v(xdut.xret.vb)={vdd/2} v(xdut.xret.gnf)={vdd/2+0.45} v(xdut.xret.gpf)={vdd/2-0.35}
.nodeset v(xdut.xret.dn)=0.33 v(xdut.xret.dp)={vdd-0.67} v(xdut.xret.o1)={vdd-1.05}
.nodeset v(xdut.xret.ga)={vdd/2+0.53} v(xdut.xret.gb)={vdd/2+0.48} v(xdut.xret.tail)=0.3
.nodeset v(xdut.xbias.p1)={vdd/2-0.7} v(xdut.xbias.p2)={vdd/2+0.13} v(xdut.xbias.p3)={vdd/2-0.52}
.nodeset v(xdut.xbias.p4)={vdd/2+0.3} v(xdut.vgr)={vdd/2-0.35} v(xdut.pt)={vdd-0.9}
.nodeset v(xdut.nt)=0.44 v(ibias)=0.62

.control
op
let err = (v(vint) - v(vref))*1000
echo "vint_err_mv = $&err"

* current noise referred to the 1 nA source, which is what the integrator sees from this block
* point 10 of this grid is 10 kHz
noise v(vint) idc dec 10 1e3 1e5
setplot noise1
let in_fa = inoise_spectrum[10]*1e15
let f_check = frequency[10]
echo "noise_freq_hz = $&f_check"
echo "in_fa = $&in_fa"

noise v(xdut.vh) idc dec 10 1e3 1e5
setplot noise3
let eh_nv = onoise_spectrum[10]*1e9
echo "eh_nv = $&eh_nv"
.endc
.end
