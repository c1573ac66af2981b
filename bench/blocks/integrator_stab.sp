integrator loop gain by double injection at the a1 output
.include $ROOT/spice/a1_ota.sp

* iin has no dc path but the 1e12 ohm stand-in, so junction gmin must stay out of it
.option gmin=1e-15
.param vcmi=0.5

vsup vdd 0 {vdd}
vcmi vcmi 0 {vcmi}
vvg vvg 0 {vdd/2}
vlow vlow 0 {2*vcmi-vdd/2}

* code 0, voltage injected
ibiasv15 0 ibiasv15 10u
xotav15 iinv15 vcmi av15 ibiasv15 vdd 0 a1_ota
vinjv15 bv15 av15 dc 0 ac 1
iinjv15 0 bv15 dc 0 ac 0
xciv15 bv15 iinv15 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cwiv15 iinv15 0 20f
cwvv15 bv15 0 10f
csv15 iinv15 0 2p
credv15 iinv15 0 50f
cdv15 bv15 vvg 15p
cresetv15 bv15 0 0.3p
rdcav15 bv15 iinv15 1e12
rdcbv15 iinv15 vlow 1e12

* code 0, current injected
ibiasi15 0 ibiasi15 10u
xotai15 iini15 vcmi ai15 ibiasi15 vdd 0 a1_ota
vinji15 bi15 ai15 dc 0 ac 0
iinji15 0 bi15 dc 0 ac 1
xcii15 bi15 iini15 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cwii15 iini15 0 20f
cwvi15 bi15 0 10f
csi15 iini15 0 2p
credi15 iini15 0 50f
cdi15 bi15 vvg 15p
creseti15 bi15 0 0.3p
rdcai15 bi15 iini15 1e12
rdcbi15 iini15 vlow 1e12

* code 31, voltage injected
ibiasv25 0 ibiasv25 10u
xotav25 iinv25 vcmi av25 ibiasv25 vdd 0 a1_ota
vinjv25 bv25 av25 dc 0 ac 1
iinjv25 0 bv25 dc 0 ac 0
xciv25 bv25 iinv25 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cwiv25 iinv25 0 20f
cwvv25 bv25 0 10f
csv25 iinv25 0 2p
credv25 iinv25 0 50f
cdv25 bv25 vvg 24.92p
cresetv25 bv25 0 0.3p
rdcav25 bv25 iinv25 1e12
rdcbv25 iinv25 vlow 1e12

* code 31, current injected
ibiasi25 0 ibiasi25 10u
xotai25 iini25 vcmi ai25 ibiasi25 vdd 0 a1_ota
vinji25 bi25 ai25 dc 0 ac 0
iinji25 0 bi25 dc 0 ac 1
xcii25 bi25 iini25 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cwii25 iini25 0 20f
cwvi25 bi25 0 10f
csi25 iini25 0 2p
credi25 iini25 0 50f
cdi25 bi25 vvg 24.92p
creseti25 bi25 0 0.3p
rdcai25 bi25 iini25 1e12
rdcbi25 iini25 vlow 1e12

.control
save av15 bv15 av25 bv25 vdd vinji15#branch vinji25#branch
op
let vint_err_mv = (v(bv25) - v(vdd)/2)*1000
echo "vint_err_mv = $&vint_err_mv"
let op_ok = 1
if abs(vint_err_mv) > 50
  let op_ok = 0
end
echo "op_ok = $&op_ok"

ac dec 50 1e3 1e9

* tian's combination
* ti is i_a/i_b with both currents leaving the break. with a minus sign the phase comes out 180 degrees off
* whenever the load sits beyond the break, while a check loop loaded on the amplifier side hides the sign.
let tv15 = -v(av15)/v(bv15)
let tv25 = -v(av25)/v(bv25)
let ti15 = i(vinji15)/(1 - i(vinji15))
let ti25 = i(vinji25)/(1 - i(vinji25))
let t15 = (tv15*ti15 - 1)/(tv15 + ti15 + 2)
let t25 = (tv25*ti25 - 1)/(tv25 + ti25 + 2)

let t15_mag = mag(t15)
let t25_mag = mag(t25)
let t15_ph = 180/pi*cph(t15)
let t25_ph = 180/pi*cph(t25)
meas ac fc15 when t15_mag=1 fall=1
meas ac fc25 when t25_mag=1 fall=1
meas ac ph15 find t15_ph when t15_mag=1 fall=1
meas ac ph25 find t25_ph when t25_mag=1 fall=1
meas ac t10k find t25_mag at=1e4
let pm15 = 180 + ph15
let pm25 = 180 + ph25
let pm_int_deg = pm15
if pm25 < pm15
  let pm_int_deg = pm25
end
let fc_cd15_mhz = fc15/1e6
let fc_cd25_mhz = fc25/1e6
let t10k_db = db(t10k)
echo "pm_cd15_deg = $&pm15"
echo "pm_cd25_deg = $&pm25"
echo "pm_int_deg = $&pm_int_deg"
echo "fc_cd15_mhz = $&fc_cd15_mhz"
echo "fc_cd25_mhz = $&fc_cd25_mhz"
echo "loop_gain_10k_db = $&t10k_db"
.endc
.end
