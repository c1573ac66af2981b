cortia stab: loop gains of A1, A2 and H's amplifier by double injection
.include $ROOT/spice/bias.sp
.include $ROOT/spice/references.sp
.include $ROOT/spice/integrator.sp
.include $ROOT/spice/reset_loop.sp
.include $ROOT/spice/differentiator.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
vsettle settle 0 0
iref vdd iref 10u
iin 0 iin dc 0
cs iin 0 2p
cl out 0 5p
* cd code all zeros or all ones, set by alterparam below
.param code_high=0
vd4 d4 0 {code_high*vdd}
vd3 d3 0 {code_high*vdd}
vd2 d2 0 {code_high*vdd}
vd1 d1 0 {code_high*vdd}
vd0 d0 0 {code_high*vdd}

* the channel, built from its sub-blocks so that each loop can be opened at an amplifier's
* output. every injection source is 0 V or 0 A, so the operating point is the channel's own.
* ci, rd and cfd repeat the sizes of the integrator and differentiator cells.
xbias iref tapi tapm ib_int ib_diff ib_reset vdd 0 bias
xref tapi tapm settle vcmi vref vcm vdd 0 references

* integrator
xota iin vcmi int_out ib_int vdd 0 a1_ota
vinj_int int_out vint dc 0 ac 0
iinj_int 0 vint dc 0 ac 0
xci iin vint sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
cw_iin iin 0 20f
cw_vint vint 0 10f

* reset loop
xrbias ib_reset x vgr ih pt nt vdd 0 reset_bias
xhamp hsum vref ho ih vdd 0 h_amp
vinj_h vh hfb dc 0 ac 0
iinj_h 0 hfb dc 0 ac 0
xhnet vint vavg hsum hfb vgr x clamp 0 h_net
xavg vint vavg nt vdd 0 averager
xclamp_source clamp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_replica clamp clamp x 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_return x nt 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xret vh iin vref x ib_reset pt nt vdd 0 reset_return

* settle devices, settle low, so that h's output reaches c2 through its switch
xsettle settle nt f_on f_off b_on b_off d_en d_off vdd 0 settle_control
xswitch ho vh hsum x f_on f_off b_on b_off vdd 0 settle_switch
xavg_set_n vavg f_on vint 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xavg_set_p vavg f_off vint vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdriver vint vh tapm ib_reset d_en d_off vdd 0 settle_driver

* differentiator
xbank vint dsum d4 d3 d2 d1 d0 vdd 0 cd_bank
xa2 dsum vcm diff_out ib_diff settle vdd 0 a2_opamp
vinj_diff diff_out out dc 0 ac 0
iinj_diff 0 out dc 0 ac 0
xrd dsum out 0 sky130_fd_pr__res_high_po w=1.41 l=107.2
xcfd dsum out sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38
cw_dsum dsum 0 20f

* channel wire loads
cw1 vint 0 30f
cw2 iin 0 20f
cw3 out 0 20f

.nodeset v(vint)={vdd/2} v(vref)={vdd/2} v(vcm)={vdd/2} v(vcmi)={vdd/2-0.4} v(iin)={vdd/2-0.4}
.nodeset v(out)={vdd/2} v(ib_int)=0.72 v(ib_diff)=0.67 v(ib_reset)=0.63

.control
* a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
* so the stepping is retried with other step factors when vint is found off vref. vref itself
* is checked against vdd/2 too, because a collapsed reference can leave vint beside it.
op
let vint_err = (v(vint) - v(vref))*1000
set retries = 0
if abs(vint_err) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  set retries = 1
  option gminfactor=3
  op
  let vint_err = (v(vint) - v(vref))*1000
end
if abs(vint_err) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  set retries = 2
  option gminfactor=6
  op
  let vint_err = (v(vint) - v(vref))*1000
end
if abs(vint_err) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  set retries = 3
  option gminfactor=1.5
  op
  let vint_err = (v(vint) - v(vref))*1000
end
if abs(vint_err) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  set retries = 4
  option gminfactor=1.2
  op
  let vint_err = (v(vint) - v(vref))*1000
end
let vint_offset = abs(vint_err)
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(vref) - v(vdd)/2) gt 0.05
  let vint_offset = 1000
end
echo "vint_err_mv = $&vint_err"
set offset0 = "$&vint_offset"
echo "op_retries = $retries"
set supply = "$&v(vdd)"

* each loop: voltage injected, then current injected, then
* t = (tv ti - 1)/(tv + ti + 2) with tv = -v(a)/v(b) and ti = i_a/i_b

* a1 loop
alter @vinj_int[acmag] = 1
ac dec 20 10 1g
let tv = -v(int_out)/v(vint)
set tv_plot = $curplot
alter @vinj_int[acmag] = 0
alter @iinj_int[acmag] = 1
ac dec 20 10 1g
let ti = -i(vinj_int)/(1 + i(vinj_int))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_int when tmag=1 fall=1
meas ac phase_int find tphase at=fc_int
let pm = 180 + phase_int
let pm_int = pm - 360*floor((pm + 180)/360)
alter @iinj_int[acmag] = 0
echo "pm_int_deg = $&pm_int"
set fc_int = "$&fc_int"

* h amplifier loop
alter @vinj_h[acmag] = 1
ac dec 20 10 1g
let tv = -v(vh)/v(hfb)
set tv_plot = $curplot
alter @vinj_h[acmag] = 0
alter @iinj_h[acmag] = 1
ac dec 20 10 1g
let ti = -i(vinj_h)/(1 + i(vinj_h))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_hamp when tmag=1 fall=1
meas ac phase_hamp find tphase at=fc_hamp
let pm = 180 + phase_hamp
let pm_hamp = pm - 360*floor((pm + 180)/360)
alter @iinj_h[acmag] = 0
echo "pm_hamp_deg = $&pm_hamp"
set fc_hamp = "$&fc_hamp"

* a2 loop at code 0
alter @vinj_diff[acmag] = 1
ac dec 20 10 1g
let tv = -v(diff_out)/v(out)
set tv_plot = $curplot
alter @vinj_diff[acmag] = 0
alter @iinj_diff[acmag] = 1
ac dec 20 10 1g
let ti = -i(vinj_diff)/(1 + i(vinj_diff))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_diff0 when tmag=1 fall=1
meas ac phase_diff0 find tphase at=fc_diff0
let pm = 180 + phase_diff0
let pm_diff0 = pm - 360*floor((pm + 180)/360)
alter @iinj_diff[acmag] = 0
echo "pm_diff_code0_deg = $&pm_diff0"
set pm_diff0 = "$&pm_diff0"
set fc_diff0 = "$&fc_diff0"

* a2 loop at code 31
* the new code is a new operating point, solved from the nodesets and checked as the first
alterparam code_high = 1
reset
op
let vint_err31 = (v(vint) - v(vref))*1000
if abs(vint_err31) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  option gminfactor=3
  op
  let vint_err31 = (v(vint) - v(vref))*1000
end
if abs(vint_err31) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  option gminfactor=6
  op
  let vint_err31 = (v(vint) - v(vref))*1000
end
if abs(vint_err31) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  option gminfactor=1.5
  op
  let vint_err31 = (v(vint) - v(vref))*1000
end
if abs(vint_err31) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  option gminfactor=1.2
  op
  let vint_err31 = (v(vint) - v(vref))*1000
end
if abs(vint_err31) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  option gminfactor=2
  op
  let vint_err31 = (v(vint) - v(vref))*1000
end
* the code 31 loop rests on this operating point too, so it counts in vint_offset_mv
let vint_offset31 = abs(vint_err31)
if abs(v(vref) - v(vdd)/2) gt 0.05
  let vint_offset31 = 1000
end
echo "vint_err_code31_mv = $&vint_err31"
set offset31 = "$&vint_offset31"
alter @vinj_diff[acmag] = 1
ac dec 20 10 1g
let tv = -v(diff_out)/v(out)
set tv_plot = $curplot
alter @vinj_diff[acmag] = 0
alter @iinj_diff[acmag] = 1
ac dec 20 10 1g
let ti = -i(vinj_diff)/(1 + i(vinj_diff))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_diff31 when tmag=1 fall=1
meas ac phase_diff31 find tphase at=fc_diff31
let pm = 180 + phase_diff31
let pm_diff31 = pm - 360*floor((pm + 180)/360)
echo "pm_diff_code31_deg = $&pm_diff31"

let pm_diff = min($pm_diff0, pm_diff31)
let fc_diff = min($fc_diff0, fc_diff31)
let fc_int_mhz = $fc_int/1e6
let fc_diff_mhz = fc_diff/1e6
let fc_hamp_khz = $fc_hamp/1e3
echo "pm_diff_deg = $&pm_diff"
echo "fc_int_mhz = $&fc_int_mhz"
echo "fc_diff_mhz = $&fc_diff_mhz"
echo "fc_hamp_khz = $&fc_hamp_khz"
if $offset31 gt $offset0
  echo "vint_offset_mv = $offset31"
else
  echo "vint_offset_mv = $offset0"
end
.endc
.end
