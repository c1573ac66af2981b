cortia loop: loop gain of the dc reset loop at 0, +5 and -5 nA
.include $ROOT/spice/bias.sp
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/reset_loop.sp
.include $ROOT/spice/differentiator.sp
.include $ROOT/bench/opened_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u
iin 0 iin dc {dc_side*5n}
cs iin 0 2p
cl out 0 5p
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* the channel, built from its sub-blocks so that the reset loop can be opened at vh.
* the injection sources are 0 V and 0 A, so the operating point is the channel's own.
* ci, rd and cfd repeat the sizes of the integrator and differentiator cells.
xbias iref vcmi vref vcm ib_int ib_diff ib_reset vdd 0 bias

* integrator
xota iin vcmi vint ib_int vdd 0 a1_ota
xci vint iin sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cw_iin iin 0 20f
cw_vint vint 0 10f

* reset loop, opened between h and the return path
xrbias ib_reset x vgr ih pt nt vdd 0 reset_bias
xhamp hsum vref vh ih vdd 0 h_amp
xhnet vint hsum vh vgr x 0 h_net
vinj_r vh ret_in dc 0 ac 0
iinj_r 0 ret_in dc 0 ac 0
xret ret_in iin vref x ib_reset pt nt vdd 0 reset_return
cw_vh vh 0 10f

* differentiator
xbank vint dsum d4 d3 d2 d1 d0 vdd 0 cd_bank
xa2 dsum vcm out ib_diff vdd 0 a2_opamp
xrd dsum out 0 sky130_fd_pr__res_high_po w=1.41 l=107.2
xcfd dsum out sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38
cw_dsum dsum 0 20f


* channel wire loads
cw1 vint 0 30f
cw2 iin 0 20f
cw3 out 0 20f

.control
* each dc input: voltage injected, then current injected, then
* t = (tv ti - 1)/(tv + ti + 2) with tv = -v(a)/v(b) and ti = i_a/i_b
op
let err_zero = (v(vint) - v(vref))*1000
alter @vinj_r[acmag] = 1
ac dec 20 1m 100k
let tv = -v(vh)/v(ret_in)
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 20 1m 100k
let ti = -i(vinj_r)/(1 + i(vinj_r))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_zero when tmag=1 fall=1
meas ac phase_zero find tphase at=fc_zero
let pm = 180 + phase_zero
let pm_zero = pm - 360*floor((pm + 180)/360)
alter @iinj_r[acmag] = 0
echo "pm_zero_deg = $&pm_zero"

alterparam dc_side = 1
reset
op
let err_pos = (v(vint) - v(vref))*1000
alter @vinj_r[acmag] = 1
ac dec 20 1m 100k
let tv = -v(vh)/v(ret_in)
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 20 1m 100k
let ti = -i(vinj_r)/(1 + i(vinj_r))
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_pos when tmag=1 fall=1
meas ac phase_pos find tphase at=fc_pos
let pm = 180 + phase_pos
let pm_pos = pm - 360*floor((pm + 180)/360)
alter @iinj_r[acmag] = 0
echo "pm_pos_deg = $&pm_pos"

alterparam dc_side = -1
reset
op
let err_neg = (v(vint) - v(vref))*1000
let offset = max(max(abs(op1.err_zero), abs(op2.err_pos)), abs(err_neg))
echo "vint_err_mv = $&op1.err_zero"
echo "vint_err_pos_mv = $&op2.err_pos"
echo "vint_err_neg_mv = $&err_neg"
echo "vint_offset_mv = $&offset"
alter @vinj_r[acmag] = 1
ac dec 20 1m 100k
let tv = -v(vh)/v(ret_in)
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 20 1m 100k
let ti = -i(vinj_r)/(1 + i(vinj_r))
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_neg when tmag=1 fall=1
meas ac phase_neg find tphase at=fc_neg
let pm = 180 + phase_neg
let pm_neg = pm - 360*floor((pm + 180)/360)
alter @iinj_r[acmag] = 0
echo "pm_neg_deg = $&pm_neg"

let pm_5n = (ac4.pm_pos + pm_neg - abs(ac4.pm_pos - pm_neg))/2
let pm_zero = ac2.pm_zero
let fc_zero_hz = ac2.fc_zero
let fc_pos_hz = ac4.fc_pos
let fc_neg_hz = fc_neg
echo "pm_5n_deg = $&pm_5n"
echo "fc_zero_hz = $&fc_zero_hz"
echo "fc_pos_hz = $&fc_pos_hz"
echo "fc_neg_hz = $&fc_neg_hz"
.endc
.end
