cortia recovery_powerup: supply and reference current ramped from zero in 100 us, settle held from reset until 0.5 ms after the ramp
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp
.include $ROOT/bench/host.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

* the operating point takes the dc values, the transient the ramps from a dead start
vdd vdd 0 dc {vdd} pwl(0 0 100u {vdd})
iref vdd iref dc 10u pwl(0 0 100u 10u)

iin 0 iin dc 0
cs iin 0 2p
cl out 0 5p

vd4 d4 0 dc {vdd} pwl(0 0 100u {vdd})
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* settle from reset until 0.6 ms, then the host's rule
vreset_hold reset_hold 0 dc 0 pwl(0 1 600u 1 601u 0)
cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
* a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
* so the stepping is retried with other step factors when vint is found off vref. vref itself
* is checked against vdd/2 too, because a collapsed reference can leave vint beside it.
set retries = 0
save xdut.vint xdut.vref xdut.vcm xdut.vcmi vdd over settle env @m.xdut.xdiff.xamp.xmt1.msky130_fd_pr__pfet_01v8[id]
op
let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
let vint_offset = abs(vint_err)
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let vint_offset = 1000
end
echo "vint_err_mv = $&vint_err"
echo "vint_offset_mv = $&vint_offset"
echo "op_retries = $retries"

* the benches' own operating point, which power-up must reach
let op_vint = v(xdut.vint) - v(xdut.vref)
let op_vref = v(xdut.vref)
let op_vcm = v(xdut.vcm)
let op_vcmi = v(xdut.vcmi)
* a2's tail current, as the current of one of its seven equal units
let op_tail = @m.xdut.xdiff.xamp.xmt1.msky130_fd_pr__pfet_01v8[id]
set op_vint = "$&op_vint"
set op_vref = "$&op_vref"
set op_vcm = "$&op_vcm"
set op_vcmi = "$&op_vcmi"
set op_tail = "$&op_tail"

* power-up, then settle until 0.6 ms and the host's rule
tran 2u 4.1m 0 2u uic
let end_vint = v(xdut.vint)[length(time) - 1] - v(xdut.vref)[length(time) - 1]
let end_vref = v(xdut.vref)[length(time) - 1]
let end_vcm = v(xdut.vcm)[length(time) - 1]
let end_vcmi = v(xdut.vcmi)[length(time) - 1]
let tail = @m.xdut.xdiff.xamp.xmt1.msky130_fd_pr__pfet_01v8[id]
let end_tail = tail[length(time) - 1]
let shift_vint_mv = (end_vint - $op_vint)*1000
let shift_vref_mv = (end_vref - $op_vref)*1000
let shift_vcm_mv = (end_vcm - $op_vcm)*1000
let shift_vcmi_mv = (end_vcmi - $op_vcmi)*1000
let shift_tail_pct = (end_tail/$op_tail - 1)*100
let op_shift_mv = max(max(abs(shift_vint_mv), abs(shift_vref_mv)), max(abs(shift_vcm_mv), abs(shift_vcmi_mv)))
let tail_shift_pct = abs(shift_tail_pct)
echo "shift_vint_mv = $&shift_vint_mv"
echo "shift_vref_mv = $&shift_vref_mv"
echo "shift_vcm_mv = $&shift_vcm_mv"
echo "shift_vcmi_mv = $&shift_vcmi_mv"
echo "shift_tail_pct = $&shift_tail_pct"
echo "op_shift_mv = $&op_shift_mv"
echo "tail_shift_pct = $&tail_shift_pct"

linearize vdd xdut.vint xdut.vref over settle
let half = v(vdd)[length(time) - 1]/2
set half = "$&half"
meas tran settle_fall when v(settle)=$half fall=1
let release_ms = (settle_fall - 100u)*1e3
echo "release_ms = $&release_ms"

* settled once vint stays within 50 mV of vref to the end of the run, which must itself end settled
let error = abs(v(xdut.vint) - v(xdut.vref))
let after = time gt 100u
let outside = (error gt 0.05)*after
let index = vector(length(time))
let last = vecmax(outside*index)
let settle_ms = (time[last] - 100u)*1e3
if settle_ms lt 0
  let settle_ms = 0
end
* a run that stops short or ends outside the window has not settled
if time[length(time) - 1] lt 4.1m*0.999
  let settle_ms = 1000
end
if outside[length(time) - 1] > 0
  let settle_ms = 1000
end
* over must be low again once the hold-off has ended
let late = time gt settle_fall + 1m
let over_late_v = vecmax(v(over)*late)
let error_end_mv = (v(xdut.vint)[length(time) - 1] - v(xdut.vref)[length(time) - 1])*1000
let error_peak_mv = vecmax(error*after)*1000
echo "settle_ms = $&settle_ms"
echo "over_late_v = $&over_late_v"
echo "error_end_mv = $&error_end_mv"
echo "error_peak_mv = $&error_peak_mv"

* vint - vref against time, for the datasheet
let vint_error = v(xdut.vint) - v(xdut.vref)
set wr_singlescale
set wr_vecnames
wrdata vint_error.txt vint_error
.endc
.end
