cortia powerup: references and bias after the supply ramps from 0 V
.include $ROOT/spice/cortia_channel.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

* supply and reference current ramp together over 100 us from a dead start
vdd vdd 0 pwl(0 0 100u {vdd})
iref vdd iref pwl(0 0 100u 10u)

iin 0 iin dc 0
cs iin 0 2p
cl out 0 5p

vd4 d4 0 pwl(0 0 100u {vdd})
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

vsettle settle 0 0
cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
save xdut.vref xdut.vcm xdut.vcmi xdut.vint xdut.xbias.tapm xdut.xbias.tapi xdut.xbias.vbp xdut.xbias.vbn vdd#branch
tran 1u 4m 0 5u

* each reference against its own divider tap, on a 1 us grid
linearize xdut.vref xdut.vcm xdut.vcmi xdut.vint xdut.xbias.tapm xdut.xbias.tapi xdut.xbias.vbp xdut.xbias.vbn vdd#branch
let ref_err = (v(xdut.vref) - v(xdut.xbias.tapm))*1000
let cm_err = (v(xdut.vcm) - v(xdut.xbias.tapm))*1000
let cmi_err = (v(xdut.vcmi) - v(xdut.xbias.tapi))*1000
let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
let early = 1000
let last = length(time) - 1
let vref_early = ref_err[early]
let vcm_early = cm_err[early]
let vcmi_early = cmi_err[early]
let vref_last = ref_err[last]
let vcm_last = cm_err[last]
let vcmi_last = cmi_err[last]
let vint_last = vint_err[last]
let vbp = v(xdut.xbias.vbp)[last]
let vbn = v(xdut.xbias.vbn)[last]
let idd = -i(vdd)[last]*1e3
echo "vref_err_1ms_mv = $&vref_early"
echo "vcm_err_1ms_mv = $&vcm_early"
echo "vcmi_err_1ms_mv = $&vcmi_early"
echo "vref_err_mv = $&vref_last"
echo "vcm_err_mv = $&vcm_last"
echo "vcmi_err_mv = $&vcmi_last"
echo "vint_err_mv = $&vint_last"
echo "vbp_v = $&vbp"
echo "vbn_v = $&vbn"
echo "idd_ma = $&idd"
.endc
.end
