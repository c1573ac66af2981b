bias references: hold, conductance and noise of vcmi, vref and vcm
.include $ROOT/spice/bias.sp

.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u
vint ib_int 0 {vdd/2}
vdiff ib_diff 0 {vdd/2}
vreset ib_reset 0 0.6

* probes on each reference, one at a time in ac and noise
iprobe_cm 0 vcm dc 0 ac 0
iprobe_cmi 0 vcmi dc 0 ac 0
iprobe_ref 0 vref dc 0 ac 0

xdut iref vcmi vref vcm ib_int ib_diff ib_reset vdd 0 bias

.control
op
let idd = -i(vdd)*1e6
let cm_offset = (v(vcm) - v(xdut.tapm))*1e6
let cmi_offset = (v(vcmi) - v(xdut.tapi))*1e6
let ref_offset = (v(vref) - v(xdut.tapm))*1e6
echo "idd_ua = $&idd"
echo "cm_offset_uv = $&cm_offset"
echo "cmi_offset_uv = $&cmi_offset"
echo "ref_offset_uv = $&ref_offset"

* conductance to the tap, from the impedance at 1 mHz where the capacitors are open
alter @iprobe_cm[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(vcm))
echo "cm_g_ps = $&g"
noise v(vcm) iprobe_cm lin 1 10k 10k
let n = onoise_spectrum*1e9
echo "cm_noise_nv = $&n"
alter @iprobe_cm[acmag]=0

alter @iprobe_cmi[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(vcmi))
echo "cmi_g_ps = $&g"
noise v(vcmi) iprobe_cmi lin 1 10k 10k
let n = onoise_spectrum*1e9
echo "cmi_noise_nv = $&n"
alter @iprobe_cmi[acmag]=0

alter @iprobe_ref[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(vref))
echo "ref_g_ps = $&g"
noise v(vref) iprobe_ref lin 1 10k 10k
let n = onoise_spectrum*1e9
echo "ref_noise_nv = $&n"
.endc
.end
