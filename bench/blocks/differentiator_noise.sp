differentiator output noise and a2 input noise at 10 kHz
.include $ROOT/spice/differentiator.sp

vdd vdd 0 {vdd}
vref vcm 0 {vdd/2}
vbias vbs 0 {vdd}
ibias1 vbs ibias1 10u
ibias2 vbs ibias2 10u

* differentiator at code 16
vsrc src 0 {vdd/2} ac 1
rsrc src vint 2k
vd4 d4 0 {vdd}
xdut vint out vcm d4 0 0 0 0 ibias1 0 vdd 0 differentiator
cload out 0 5p

* a2 alone as a follower, so its input-referred noise is e2
vfol fin 0 {vdd/2} ac 1
xfol fout fin fout ibias2 0 vdd 0 a2_opamp
cfol fout 0 5p

.control
op
let offset_mv = 1000*(v(out) - v(vcm))
echo "out_offset_mv = $&offset_mv"

* each noise run makes two plots, spectra first, so the spectra are noise1 and noise3
noise v(out) vsrc dec 10 1k 10Meg
setplot noise1
let f = frequency[10]
let out_nv = 1e9*onoise_spectrum[10]
let in_nv = 1e9*inoise_spectrum[10]
echo "check_f_hz = $&f"
echo "onoise_10k_nv = $&out_nv"
echo "inoise_in_10k_nv = $&in_nv"

noise v(fout) vfol dec 10 1k 10Meg
setplot noise3
let e2_nv = 1e9*inoise_spectrum[10]
let e2_1k_nv = 1e9*inoise_spectrum[0]
let e2_1meg_nv = 1e9*inoise_spectrum[30]
echo "e2_10k_nv = $&e2_nv"
echo "e2_1k_nv = $&e2_1k_nv"
echo "e2_1meg_nv = $&e2_1meg_nv"
.endc
.end
