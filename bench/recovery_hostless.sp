cortia recovery_hostless: dc input stepped from 0 to +5 nA with settle never raised, return of vint over 200 s
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u

iin 0 iin pwl(0 0 1m 0 1.001m 5n)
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
save xdut.vint xdut.vref vdd over xdut.xreset.vh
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

* the step at 1 ms, then 200 s with no host
tran 10u 200 0 20m
let error = abs(v(xdut.vint) - v(xdut.vref))
let after = time gt 1m
let outside = (error gt 0.05)*after
let index = vector(length(time))
let last = vecmax(outside*index)
let return_s = time[last] - 1m
if outside[length(time) - 1] > 0
  let return_s = 1000
end
let error_end_mv = (v(xdut.vint)[length(time) - 1] - v(xdut.vref)[length(time) - 1])*1000
echo "return_s = $&return_s"
echo "error_end_mv = $&error_end_mv"

* vint - vref and vh against time, for the datasheet
let vint_error = v(xdut.vint) - v(xdut.vref)
let vh = v(xdut.xreset.vh)
set wr_singlescale
set wr_vecnames
wrdata hostless.txt vint_error vh
.endc
.end
