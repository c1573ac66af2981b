integrator ac response and a1 open-loop gain
.include $ROOT/spice/integrator.sp

* iin has no dc path but the 1e12 ohm stand-in below, so junction gmin must stay out of it
.option gmin=1e-15
.param vcmi=0.5

vsup vdd 0 {vdd}
vcmi vcmi 0 {vcmi}
vvg vvg 0 {vdd/2}
vlow vlow 0 {2*vcmi-vdd/2}
ibias 0 ibias 10u

* integrator with source and loads
xdut iin vint vcmi ibias dut_over vdd 0 integrator
iin 0 iin dc 0 ac 1
cs iin 0 2p
cred iin 0 50f
cd vint vvg 20p
creset vint 0 0.3p

* reset loop stand-in, holds vint at vdd/2
rdc1 vint iin 1e12
rdc2 iin vlow 1e12

* same with cd at code 31
ibias31 0 ibias31 10u
vsup31 vdd31 0 {vdd}
x31 iin31 vint31 vcmi ibias31 31_over vdd31 0 integrator
iin31 0 iin31 dc 0 ac 1
cs31 iin31 0 2p
cred31 iin31 0 50f
cd31 vint31 vvg 24.92p
creset31 vint31 0 0.3p
rdc31a vint31 iin31 1e12
rdc31b iin31 vlow 1e12

* a1 open loop, same load
vsupol vddol 0 {vdd}
ibiasol 0 ibiasol 10u
vinp olinp 0 dc {vcmi} ac 1
xol olinn olinp olout ibiasol vddol 0 a1_ota
rol1 olout olinn 1e9
rol2 olinn vlow 1e9
cgnd olinn 0 1
cdol olout vvg 20p
cciol olout 0 0.43p
cresetol olout 0 0.3p

* a1 open loop at vdd/2 +/- 0.45 v
vlowhi vlowhi 0 {2*vcmi-vdd/2-0.45}
vlowlo vlowlo 0 {2*vcmi-vdd/2+0.45}
ibiashi 0 ibiashi 10u
ibiaslo 0 ibiaslo 10u
xhi hiinn olinp hiout ibiashi vddol 0 a1_ota
rhi1 hiout hiinn 1e9
rhi2 hiinn vlowhi 1e9
chignd hiinn 0 1
cdhi hiout vvg 20p
xlo loinn olinp loout ibiaslo vddol 0 a1_ota
rlo1 loout loinn 1e9
rlo2 loinn vlowlo 1e9
clognd loinn 0 1
cdlo loout vvg 20p

* ci of this corner in ff
vciprobe ciprobe 0 {sw_cap_mim_ca*1e15*(15.65+sw_cap_mim_dw*1e6)**2}
rciprobe ciprobe 0 1

.control
save vint vint31 iin vdd olout hiout loout ciprobe vsup#branch xol.fold1 xol.fold2 xol.ncas
save @m.xol.xmn_sink1.msky130_fd_pr__nfet_01v8[vdsat] @m.xol.xmn_sink2.msky130_fd_pr__nfet_01v8[vdsat]
op
let vint_err_mv = (v(vint) - v(vdd)/2)*1000
let idd_ma = -i(vsup)*1000
let iin_v = v(iin)
let ci_ff = v(ciprobe)
let swing_high_v = v(hiout) - v(vdd)/2
let swing_low_v = v(loout) - v(vdd)/2
echo "vint_err_mv = $&vint_err_mv"
let op_ok = 1
if abs(vint_err_mv) > 50
  let op_ok = 0
end
echo "op_ok = $&op_ok"
echo "idd_ma = $&idd_ma"
echo "iin_v = $&iin_v"
echo "ci_ff = $&ci_ff"
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"

* fold sinks above their saturation voltage, at vint = vdd/2
let sink1_margin_mv = (v(xol.fold1) - @m.xol.xmn_sink1.msky130_fd_pr__nfet_01v8[vdsat])*1000
let sink2_margin_mv = (v(xol.fold2) - @m.xol.xmn_sink2.msky130_fd_pr__nfet_01v8[vdsat])*1000
let ncas_v = v(xol.ncas)
echo "sink1_margin_mv = $&sink1_margin_mv"
echo "sink2_margin_mv = $&sink2_margin_mv"
echo "ncas_v = $&ncas_v"
set ci_ff = $&ci_ff

ac dec 40 1 1e9

* transimpedance against 1/(2 pi f ci)
let zt = mag(v(vint))
let zt_ratio_db = db(zt*2*pi*frequency*$ci_ff*1e-15)
let zt31_ratio_db = db(mag(v(vint31))*2*pi*frequency*$ci_ff*1e-15)
meas ac zt10k find zt at=1e4
meas ac zt1m find zt at=1e6
meas ac err10k find zt_ratio_db at=1e4
meas ac err1m find zt_ratio_db at=1e6
meas ac err1m31 find zt31_ratio_db at=1e6
let zt_10k_mohm = zt10k/1e6
let zt_1m_kohm = zt1m/1e3
let zt_err_10k_db = err10k
let zt_err_1m_db = err1m
let zt_err_1m_code31_db = err1m31
echo "zt_10k_mohm = $&zt_10k_mohm"
echo "zt_1m_kohm = $&zt_1m_kohm"
echo "zt_err_10k_db = $&zt_err_10k_db"
echo "zt_err_1m_db = $&zt_err_1m_db"
echo "zt_err_1m_code31_db = $&zt_err_1m_code31_db"

* open-loop gain and unity-gain frequency
let ol_mag = mag(v(olout))
let ol_db = db(v(olout))
let ol_ph = 180/pi*cph(v(olout))
let hi_db = db(v(hiout))
let lo_db = db(v(loout))
meas ac a0 find ol_db at=10
meas ac a0high find hi_db at=10
meas ac a0low find lo_db at=10
meas ac fu when ol_mag=1 fall=1
meas ac phu find ol_ph when ol_mag=1 fall=1
let gbw_mhz = fu/1e6
let pm_ol_deg = 180 + phu
let a0_db = a0
let a0_swing_high_db = a0high
let a0_swing_low_db = a0low
echo "a0_db = $&a0_db"
echo "a0_swing_high_db = $&a0_swing_high_db"
echo "a0_swing_low_db = $&a0_swing_low_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_ol_deg = $&pm_ol_deg"
.endc
.end
