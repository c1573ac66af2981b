reset loop in settle: driver currents, ks, release timing and the charge that the release puts on sum
.include $ROOT/spice/reset_loop.sp

* the summing node of h sits behind a few TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

.param idcv=0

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

* settle from the start, released at 200 us
vret iin iret 0
vsettle settle 0 pwl(0 {vdd} 200u {vdd} 201u 0)
xdut vint iret vref vref ibias settle vdd 0 reset_loop

.nodeset v(vint)={vdd/2} v(iin)=0.5 v(a1p)=0 v(a1g)=0
.nodeset v(xdut.vh)={vdd/2} v(xdut.x)={vdd/2} v(xdut.sum)={vdd/2}

.control
save vint vref settle xdut.vh xdut.sum xdut.x xdut.d_en xdut.b_on xdut.f_on
save @m.xdut.xdriver.xtail_in1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xdriver.xtail_fb.msky130_fd_pr__nfet_01v8[id]
save @m.xdut.xsettle.xhold_sink.msky130_fd_pr__nfet_01v8[id]

* driver currents and ks from the settled loop at 0 and +5 nA
op
let tail_in_ua = 2*@m.xdut.xdriver.xtail_in1.msky130_fd_pr__nfet_01v8[id]*1e6
let tail_fb_ua = @m.xdut.xdriver.xtail_fb.msky130_fd_pr__nfet_01v8[id]*1e6
set vh_zero = "$&v(xdut.vh)"
set vint_zero = "$&v(vint)"
let err_zero = (v(vint) - v(vref))*1000
echo "driver_tail_in_ua = $&tail_in_ua"
echo "driver_tail_fb_ua = $&tail_fb_ua"
echo "settle_vint_err_zero_mv = $&err_zero"
alterparam idcv = 5n
reset
op
let ks = -(v(xdut.vh) - $vh_zero)/(v(vint) - $vint_zero)
let err_pos = (v(vint) - v(vref))*1000
let vh_x_pos = (v(xdut.vh) - v(xdut.x))*1000
echo "ks = $&ks"
echo "settle_vint_err_pos_mv = $&err_pos"
echo "settle_vh_x_pos_mv = $&vh_x_pos"

* release at +5 nA
tran 0.1u 300u
meas tran t_settle_fall when v(settle)=0.9 fall=1
meas tran t_f_off when v(xdut.f_on)=0.9 fall=1
meas tran t_b_on when v(xdut.b_on)=0.9 rise=1
meas tran t_d_off when v(xdut.d_en)=0.9 fall=1
meas tran vh_before find v(xdut.vh) at=199u
meas tran vint_before find v(vint) at=199u
meas tran vh_after find v(xdut.vh) at=299u
meas tran vint_after find v(vint) at=299u
meas tran i_hold_sink avg @m.xdut.xsettle.xhold_sink.msky130_fd_pr__nfet_01v8[id] from=205u to=206u
let break_ns = (t_b_on - t_f_off)*1e9
let driver_delay_us = (t_d_off - t_settle_fall)*1e6
let hold_sink_na = i_hold_sink*1e9
* charge on sum from the change of c2's voltage, with h's proportional path taken out
let q_release_fc = 6.8e-12*((vh_after - vh_before) + (vint_after - vint_before)/200)*1e15
let vint_after_mv = (vint_after - 0.9)*1000
echo "break_before_make_ns = $&break_ns"
echo "driver_delay_us = $&driver_delay_us"
echo "hold_sink_na = $&hold_sink_na"
echo "release_charge_fc = $&q_release_fc"
echo "vint_after_release_mv = $&vint_after_mv"
.endc
.end
