cortia settle_loop: loop gain of the loop that settle closes, at 0, +5 and -5 nA
.include $ROOT/spice/cortia_channel.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u

* dc input in units of 5 nA, set by alterparam below
.param dc_side=0
iin 0 iin dc {dc_side*5n}
cs iin 0 2p
cl out 0 5p
vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* cortia_channel in settle, opened between the reset_loop cell's output and the integrator's
* input as in the loop bench. the injection sources are 0 V and 0 A.
vsettle settle 0 {vdd}
xbias iref tapi tapm ib_int ib_diff ib_reset vdd 0 bias
xref tapi tapm settle vcmi vref vcm vdd 0 references
xint iin vint vcmi ib_int int_over vdd 0 integrator
xreset vint ret vref tapm ib_reset settle vdd 0 reset_loop
xdiff vint out vcm d4 d3 d2 d1 d0 ib_diff settle vdd 0 differentiator
vinj_r ret iin dc 0 ac 0
iinj_r 0 iin dc 0 ac 0

* wire loads of cortia_channel
cw1 vint 0 30f
cw2 iin 0 20f
cw3 out 0 20f

.nodeset v(vint)={vdd/2} v(vref)={vdd/2} v(vcm)={vdd/2} v(vcmi)={vdd/2-0.4} v(iin)={vdd/2-0.4} v(ret)={vdd/2-0.4}
.nodeset v(out)={vdd/2} v(ib_int)=0.72 v(ib_diff)=0.67 v(ib_reset)=0.63

.control
* a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
* so the stepping is retried with other step factors when vint is found off vref. vref itself
* is checked against vdd/2 too, because a collapsed reference can leave vint beside it.
set retries = 0

* each dc input: voltage injected, then current injected, then
* t = (tv ti - 1)/(tv + ti + 2) with tv = -v(a)/v(b) and ti = i_a/i_b
op
let err_zero = (v(vint) - v(vref))*1000
if abs(err_zero) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let err_zero = (v(vint) - v(vref))*1000
end
if abs(err_zero) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let err_zero = (v(vint) - v(vref))*1000
end
if abs(err_zero) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let err_zero = (v(vint) - v(vref))*1000
end
if abs(err_zero) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let err_zero = (v(vint) - v(vref))*1000
end
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(vref) - v(vdd)/2) gt 0.05
  let err_zero = 1000
end
set err_zero = "$&err_zero"
alter @vinj_r[acmag] = 1
ac dec 20 10 100meg
let tv = -v(ret)/v(iin)
set tv_plot = $curplot
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 20 10 100meg
let ti = -i(vinj_r)/(1 + i(vinj_r))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_zero when tmag=1 fall=1
meas ac phase_zero find tphase at=fc_zero
let pm = 180 + phase_zero
let pm = pm - 360*floor((pm + 180)/360)
set pm_zero = "$&pm"
set fc_zero = "$&fc_zero"
alter @iinj_r[acmag] = 0

alterparam dc_side = 1
reset
op
let err_pos = (v(vint) - v(vref))*1000
if abs(err_pos) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let err_pos = (v(vint) - v(vref))*1000
end
if abs(err_pos) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let err_pos = (v(vint) - v(vref))*1000
end
if abs(err_pos) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let err_pos = (v(vint) - v(vref))*1000
end
if abs(err_pos) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let err_pos = (v(vint) - v(vref))*1000
end
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(vref) - v(vdd)/2) gt 0.05
  let err_pos = 1000
end
set err_pos = "$&err_pos"
alter @vinj_r[acmag] = 1
ac dec 20 10 100meg
let tv = -v(ret)/v(iin)
set tv_plot = $curplot
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 20 10 100meg
let ti = -i(vinj_r)/(1 + i(vinj_r))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_pos when tmag=1 fall=1
meas ac phase_pos find tphase at=fc_pos
let pm = 180 + phase_pos
let pm = pm - 360*floor((pm + 180)/360)
set pm_pos = "$&pm"
set fc_pos = "$&fc_pos"
alter @iinj_r[acmag] = 0

alterparam dc_side = -1
reset
op
let err_neg = (v(vint) - v(vref))*1000
if abs(err_neg) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let err_neg = (v(vint) - v(vref))*1000
end
if abs(err_neg) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let err_neg = (v(vint) - v(vref))*1000
end
if abs(err_neg) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let err_neg = (v(vint) - v(vref))*1000
end
if abs(err_neg) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let err_neg = (v(vint) - v(vref))*1000
end
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(vref) - v(vdd)/2) gt 0.05
  let err_neg = 1000
end
set err_neg = "$&err_neg"
alter @vinj_r[acmag] = 1
ac dec 20 10 100meg
let tv = -v(ret)/v(iin)
set tv_plot = $curplot
alter @vinj_r[acmag] = 0
alter @iinj_r[acmag] = 1
ac dec 20 10 100meg
let ti = -i(vinj_r)/(1 + i(vinj_r))
let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
let tmag = mag(t)
let tphase = cph(t)*180/pi
meas ac fc_neg when tmag=1 fall=1
meas ac phase_neg find tphase at=fc_neg
let pm = 180 + phase_neg
let pm = pm - 360*floor((pm + 180)/360)
set pm_neg = "$&pm"
set fc_neg = "$&fc_neg"
alter @iinj_r[acmag] = 0

let offset = max(max(abs($err_zero), abs($err_pos)), abs($err_neg))
let pm_5n = min($pm_pos, $pm_neg)
echo "vint_err_mv = $err_zero"
echo "vint_err_pos_mv = $err_pos"
echo "vint_err_neg_mv = $err_neg"
echo "vint_offset_mv = $&offset"
echo "op_retries = $retries"
echo "pm_settle_zero_deg = $pm_zero"
echo "pm_settle_pos_deg = $pm_pos"
echo "pm_settle_neg_deg = $pm_neg"
echo "pm_settle_5n_deg = $&pm_5n"
echo "fc_zero_hz = $fc_zero"
echo "fc_pos_hz = $fc_pos"
echo "fc_neg_hz = $fc_neg"
.endc
.end
