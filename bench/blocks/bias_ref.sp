bias references: mirror currents, hold, conductance, noise and settle bypass of vcmi, vref and vcm
.include $ROOT/spice/bias.sp
.include $ROOT/spice/references.sp

.option gmin=1e-15

vdd vdd 0 {vdd}
vsettle settle 0 0
iref vdd iref 10u
vint ib_int 0 {vdd/2}
vdiff ib_diff 0 {vdd/2}
vreset ib_reset 0 0.6

* probes on each reference, one at a time in ac and noise
iprobe_cm 0 vcm dc 0 ac 0
iprobe_cmi 0 vcmi dc 0 ac 0
iprobe_ref 0 vref dc 0 ac 0

xbias iref tapi tapm ib_int ib_diff ib_reset vdd 0 bias
xref tapi tapm settle vcmi vref vcm vdd 0 references

* the same filters without their switches, to show what the switches leak when off
xbfi1 bfmi bfmi tapi tapi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbfi2 bfmi bfmi bare_cmi bare_cmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbci bare_cmi 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbcim 0 bare_cmi 0 0 sky130_fd_pr__pfet_01v8 w=5 l=8 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbfr1 bfmr bfmr tapm tapm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbfr2 bfmr bfmr bare_ref bare_ref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbcr bare_ref 0 sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xbfc1 bfmc bfmc tapm tapm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbfc2 bfmc bfmc bare_cm bare_cm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbcc bare_cm 0 sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xbccm 0 bare_cm 0 0 sky130_fd_pr__nfet_01v8 w=5 l=8 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

.nodeset v(vcmi)={vdd*0.278} v(bare_cmi)={vdd*0.278} v(vref)={vdd/2} v(bare_ref)={vdd/2} v(vcm)={vdd/2} v(bare_cm)={vdd/2}

* copies of the three switches, off, with the reference side held at the tap and then 1 mV
* either side of it, so that their leakage is read from their own terminal voltages
xlsi lk_cmi vdd tapi tapi sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlsr lk_ref vdd tapm tapm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlsc lk_cm vdd tapm tapm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlk_cmi lk_cmi tapi dc 0
vlk_ref lk_ref tapm dc 0
vlk_cm lk_cm tapm dc 0

.control
op
set supply = "$&v(vdd)"
let idd = -i(vdd)*1e6
let ib_int = i(vint)*1e6
let ib_diff = i(vdiff)*1e6
let ib_reset = i(vreset)*1e6
echo "idd_ua = $&idd"
echo "ib_int_ua = $&ib_int"
echo "ib_diff_ua = $&ib_diff"
echo "ib_reset_ua = $&ib_reset"
let tapi = v(tapi)
let tapm = v(tapm)
echo "tapi_v = $&tapi"
echo "tapm_v = $&tapm"
let cm_offset = (v(vcm) - v(tapm))*1e6
let cmi_offset = (v(vcmi) - v(tapi))*1e6
let ref_offset = (v(vref) - v(tapm))*1e6
echo "cm_offset_uv = $&cm_offset"
echo "cmi_offset_uv = $&cmi_offset"
echo "ref_offset_uv = $&ref_offset"

* shift of each reference by its switch when off, against the bare filter. at ss and 0 C
* this op resolves only about 1 mV (reltol times the node voltage), so the leakage
* read below is the figure there.
let cm_shift = (v(vcm) - v(bare_cm))*1e6
let cmi_shift = (v(vcmi) - v(bare_cmi))*1e6
let ref_shift = (v(vref) - v(bare_ref))*1e6
echo "cm_shift_op_uv = $&cm_shift"
echo "cmi_shift_op_uv = $&cmi_shift"
echo "ref_shift_op_uv = $&ref_shift"
let leak = abs(@m.xlsc.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsc.msky130_fd_pr__pfet_01v8_lvt[ibd])
set cm_leak0 = "$&leak"
let leak = abs(@m.xlsi.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsi.msky130_fd_pr__pfet_01v8_lvt[ibd])
set cmi_leak0 = "$&leak"
let leak = abs(@m.xlsr.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsr.msky130_fd_pr__pfet_01v8_lvt[ibd])
set ref_leak0 = "$&leak"

* conductance to the tap, from the impedance at 1 mHz where the capacitors are open
alter @iprobe_cm[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(vcm))
set cm_g = "$&g"
echo "cm_g_ps = $&g"
noise v(vcm) iprobe_cm lin 1 10k 10k
let n = onoise_spectrum*1e9
echo "cm_noise_nv = $&n"
alter @iprobe_cm[acmag]=0

alter @iprobe_cmi[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(vcmi))
set cmi_g = "$&g"
echo "cmi_g_ps = $&g"
noise v(vcmi) iprobe_cmi lin 1 10k 10k
let n = onoise_spectrum*1e9
echo "cmi_noise_nv = $&n"
alter @iprobe_cmi[acmag]=0

alter @iprobe_ref[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(vref))
set ref_g = "$&g"
echo "ref_g_ps = $&g"
noise v(vref) iprobe_ref lin 1 10k 10k
let n = onoise_spectrum*1e9
echo "ref_noise_nv = $&n"
alter @iprobe_ref[acmag]=0

* leakage of each switch when off, from its drain and junction currents: at the tap, turned into
* the reference's shift through the pair's conductance, and at +-1 mV, averaged, against the pair's current
let cm_shift = $cm_leak0/$cm_g*1e18
let cmi_shift = $cmi_leak0/$cmi_g*1e18
let ref_shift = $ref_leak0/$ref_g*1e18
echo "cm_shift_uv = $&cm_shift"
echo "cmi_shift_uv = $&cmi_shift"
echo "ref_shift_uv = $&ref_shift"
alter vlk_cm dc = 1m
alter vlk_cmi dc = 1m
alter vlk_ref dc = 1m
op
let leak = abs(@m.xlsc.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsc.msky130_fd_pr__pfet_01v8_lvt[ibd])
set cm_up = "$&leak"
let leak = abs(@m.xlsi.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsi.msky130_fd_pr__pfet_01v8_lvt[ibd])
set cmi_up = "$&leak"
let leak = abs(@m.xlsr.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsr.msky130_fd_pr__pfet_01v8_lvt[ibd])
set ref_up = "$&leak"
alter vlk_cm dc = -1m
alter vlk_cmi dc = -1m
alter vlk_ref dc = -1m
op
let cm_ratio = ($cm_up + abs(@m.xlsc.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsc.msky130_fd_pr__pfet_01v8_lvt[ibd]))/2/1m/$cm_g*1e14
let cmi_ratio = ($cmi_up + abs(@m.xlsi.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsi.msky130_fd_pr__pfet_01v8_lvt[ibd]))/2/1m/$cmi_g*1e14
let ref_ratio = ($ref_up + abs(@m.xlsr.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xlsr.msky130_fd_pr__pfet_01v8_lvt[ibd]))/2/1m/$ref_g*1e14
echo "cm_off_ratio_pct = $&cm_ratio"
echo "cmi_off_ratio_pct = $&cmi_ratio"
echo "ref_off_ratio_pct = $&ref_ratio"
alter vlk_cm dc = 0
alter vlk_cmi dc = 0
alter vlk_ref dc = 0

* settle: time constant of each reference at its tap, from its admittance at 1 kHz
alter vsettle dc = $supply
op
let cm_on = (v(vcm) - v(tapm))*1e6
let cmi_on = (v(vcmi) - v(tapi))*1e6
let ref_on = (v(vref) - v(tapm))*1e6
echo "cm_settle_offset_uv = $&cm_on"
echo "cmi_settle_offset_uv = $&cmi_on"
echo "ref_settle_offset_uv = $&ref_on"
alter @iprobe_cm[acmag]=1
ac lin 1 1k 1k
let y = 1/v(vcm)
let tau = imag(y)/(2*pi*1e3*real(y))*1e6
echo "cm_tau_us = $&tau"
alter @iprobe_cm[acmag]=0
alter @iprobe_cmi[acmag]=1
ac lin 1 1k 1k
let y = 1/v(vcmi)
let tau = imag(y)/(2*pi*1e3*real(y))*1e6
echo "cmi_tau_us = $&tau"
alter @iprobe_cmi[acmag]=0
alter @iprobe_ref[acmag]=1
ac lin 1 1k 1k
let y = 1/v(vref)
let tau = imag(y)/(2*pi*1e3*real(y))*1e6
echo "ref_tau_us = $&tau"
alter @iprobe_ref[acmag]=0
.endc
.end
