cortia dcin: transimpedance at 10 kHz against dc input current
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u

* dc input in units of 5 nA, set by alterparam below
.param dc_side=0
iin 0 iin dc {dc_side*5n} ac 1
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

* zero, then +5 nA and -5 nA into iin
op
let err_zero = (v(xdut.vint) - v(xdut.vref))*1000
if abs(err_zero) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let err_zero = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_zero) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let err_zero = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_zero) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let err_zero = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_zero) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let err_zero = (v(xdut.vint) - v(xdut.vref))*1000
end
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let err_zero = 1000
end
set err_zero = "$&err_zero"
ac lin 1 10k 10k
let z = mag(v(out))
set z_zero = "$&z"

alterparam dc_side = 1
reset
op
let err_pos = (v(xdut.vint) - v(xdut.vref))*1000
if abs(err_pos) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let err_pos = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_pos) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let err_pos = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_pos) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let err_pos = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_pos) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let err_pos = (v(xdut.vint) - v(xdut.vref))*1000
end
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let err_pos = 1000
end
set err_pos = "$&err_pos"
ac lin 1 10k 10k
let z = mag(v(out))
set z_pos = "$&z"

alterparam dc_side = -1
reset
op
let err_neg = (v(xdut.vint) - v(xdut.vref))*1000
if abs(err_neg) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=3
  op
  let err_neg = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_neg) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=6
  op
  let err_neg = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_neg) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.5
  op
  let err_neg = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(err_neg) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let retried = $retries + 1
  set retries = "$&retried"
  option gminfactor=1.2
  op
  let err_neg = (v(xdut.vint) - v(xdut.vref))*1000
end
* a collapsed reference is no operating point, whatever vint reads against it
if abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  let err_neg = 1000
end
set err_neg = "$&err_neg"
ac lin 1 10k 10k
let z = mag(v(out))
set z_neg = "$&z"

let change_pos = 20*log10($z_pos/$z_zero)
let change_neg = 20*log10($z_neg/$z_zero)
let change = max(abs(change_pos), abs(change_neg))
let offset = max(max(abs($err_zero), abs($err_pos)), abs($err_neg))
echo "vint_err_mv = $err_zero"
echo "vint_err_pos_mv = $err_pos"
echo "vint_err_neg_mv = $err_neg"
echo "vint_offset_mv = $&offset"
echo "op_retries = $retries"
echo "zt_change_pos_db = $&change_pos"
echo "zt_change_neg_db = $&change_neg"
echo "zt_change_db = $&change"
.endc
.end
