cortia overload: trip points of the overload flag, its delay and its supply current
.include $ROOT/spice/overload.sp

vsup vdd 0 {vdd}
vcmi vcmi 0 0.5
vin iin 0 dc 0.5
ibias 0 ibias 10u
xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xdut iin vcmi ibias over vdd 0 overload
cover over 0 10f

* iin moving 2 mV/us, as 5 nA does into the input node once a1 has railed
vramp ramp 0 pwl(0 0.5 10u 0.5 110u 0.7)
xramp ramp vcmi ibias over_ramp vdd 0 overload
cramp over_ramp 0 10f

* a railed a1 drags iin above vdd and vcmi up to about 0.95 V, where the flag must still be set
vfar_cmi far_cmi 0 0.95
vfar_in far_in 0 {vdd+0.1}
xfar far_in far_cmi ibias over_far vdd 0 overload
cfar over_far 0 10f

.control
save over over_ramp over_far ramp vdd vsup#branch
op
let idd_ua = -i(vsup)*1e6/3
echo "idd_ua = $&idd_ua"
let half = v(vdd)/2
set half = "$&half"
let over_idle = v(over)
echo "over_idle_v = $&over_idle"
let over_far = v(over_far)
echo "over_far_v = $&over_far"

dc vin 0.3 0.7 0.0005
meas dc iin_low when v(over)=$half fall=1
meas dc iin_high when v(over)=$half rise=1
let trip_low_mv = (0.5 - iin_low)*1000
let trip_high_mv = (iin_high - 0.5)*1000
echo "trip_low_mv = $&trip_low_mv"
echo "trip_high_mv = $&trip_high_mv"

tran 0.1u 110u
meas tran t_cross when v(ramp)=0.53 rise=1
meas tran t_over when v(over_ramp)=$half rise=1
let delay_us = (t_over - t_cross)*1e6
echo "delay_after_30mv_us = $&delay_us"
.endc
.end
