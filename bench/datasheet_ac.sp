cortia datasheet_ac: transimpedance to out and to vint from 100 Hz to 10 MHz at codes 0, 16 and 31, and out's swing
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u

iin 0 iin dc 0 ac 1
cs iin 0 2p
cl out 0 5p

* current into A2's summing node, ramped after the ac analyses for out's swing. Once the
* differentiator is drawn, sum must stay a labelled net of it for this source to reach A2.
iswing 0 xdut.xdiff.sum pwl(0 0 10u 0 50u 60u 60u 60u 100u -60u 110u -60u)

vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

vsettle settle 0 0
cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
set wr_singlescale
set wr_vecnames
set retries = 0
set worst_offset = 0
op
let level = v(vdd)
set supply = "$&level"

foreach code 0 16 31
  let k = $code
  let lv4 = floor(k/16)*$supply
  let lv3 = (floor(k/8) - 2*floor(k/16))*$supply
  let lv2 = (floor(k/4) - 2*floor(k/8))*$supply
  let lv1 = (floor(k/2) - 2*floor(k/4))*$supply
  let lv0 = (k - 2*floor(k/2))*$supply
  alter vd4 dc = lv4
  alter vd3 dc = lv3
  alter vd2 dc = lv2
  alter vd1 dc = lv1
  alter vd0 dc = lv0

  * a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
  * so the stepping is retried with other step factors when vint is found off vref. vref itself
  * is checked against vdd/2 too, because a collapsed reference can leave vint beside it.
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
  let larger = max($worst_offset, vint_offset)
  set worst_offset = "$&larger"
  echo "vint_err_code_{$code}_mv = $&vint_err"

  ac dec 20 100 10meg
  let zt_out = mag(v(out))
  let zt_vint = mag(v(xdut.vint))
  wrdata datasheet_ac_code_{$code}.txt zt_out zt_vint
end
echo "vint_offset_mv = $worst_offset"
echo "op_retries = $retries"

* out's swing: the range of out over which A2's summing node stays within 10 mV of its rest
* while the ramp drives Rd, at code 31. The ramp is slow against A2, so out follows it quasi-statically.
tran 0.1u 110u 0 0.1u
let slip = abs(v(xdut.xdiff.sum) - v(xdut.xdiff.sum)[0])
let inside = slip lt 0.01
let centre = v(out)[0]
let out_high = vecmax(v(out)*inside + centre*(1 - inside))
let out_low = vecmin(v(out)*inside + centre*(1 - inside))
let out_swing_high_v = out_high - centre
let out_swing_low_v = centre - out_low
echo "out_swing_high_v = $&out_swing_high_v"
echo "out_swing_low_v = $&out_swing_low_v"
.endc
.end
