cortia idle: a 14 nA tone at 10 kHz on 5 nA dc against a 1 nA tone, with the overload flag low throughout
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

.param tone=14n
vdd vdd 0 {vdd}
iref vdd iref 10u

* five whole periods of rising amplitude, so that vint's mean stays on vref
iin 0 iin dc 5n
btone 0 iin i = {tone}*min(time/0.5m, 1)*sin(2*pi*10k*time)
cs iin 0 2p
cl out 0 5p

vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

vsettle settle 0 0
cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
* a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
* so the stepping is retried with other step factors when vint is found off vref. vref itself
* is checked against vdd/2 too, because a collapsed reference can leave vint beside it.
set retries = 0
save out xdut.vint xdut.vref vdd over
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

* ten whole periods after the ramp and two more, with the overload flag over the whole run
tran 1u 1.7m 0 1u
linearize out xdut.vint xdut.vref over
let over_peak_v = vecmax(v(over))
echo "over_peak_v = $&over_peak_v"
let window = time ge 0.7m
let share = mean(window)
let phase = 2*pi*1e4*time
let swing = (v(out) - mean(v(out)*window)/share)*window
let zt_large = sqrt((2*mean(swing*sin(phase))/share)^2 + (2*mean(swing*cos(phase))/share)^2)/14n
let mean_large_mv = mean((v(xdut.vint) - v(xdut.vref))*window)/share*1000
set zt_large = "$&zt_large"
set mean_large_mv = "$&mean_large_mv"

alterparam tone=1n
reset
* reset restores the deck's options, so the stepping is retried here too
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
tran 1u 1.7m 0.7m 1u
linearize out xdut.vint xdut.vref
let phase = 2*pi*1e4*time
let swing = v(out) - mean(v(out))
let zt_small = sqrt((2*mean(swing*sin(phase)))^2 + (2*mean(swing*cos(phase)))^2)/1n
let mean_small_mv = mean(v(xdut.vint) - v(xdut.vref))*1000

let idle_change_signed_pct = ($zt_large/zt_small - 1)*100
let idle_change_pct = abs(idle_change_signed_pct)
let zt_large_mohm = $zt_large/1e6
echo "zt_large_mohm = $&zt_large_mohm"
echo "mean_large_mv = $mean_large_mv"
echo "mean_small_mv = $&mean_small_mv"
echo "idle_change_signed_pct = $&idle_change_signed_pct"
echo "idle_change_pct = $&idle_change_pct"
echo "op_retries = $retries"
.endc
.end
