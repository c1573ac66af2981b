cortia tran: whole channel in transient, 1 nA at 10 kHz on 2 nA dc
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
vsettle settle 0 0
iref vdd iref 10u

* the tone's amplitude ramps up over two whole periods, because a sine that starts at
* zero phase leaves the mean of vint off vref by i/(w ci)
bin 0 iin i = 2n + 1n*min(time/0.2m, 1)*sin(2*pi*10k*time)
cs iin 0 2p
cl out 0 5p

vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

cover over 0 5f
xdut iin out d4 d3 d2 d1 d0 iref settle over vdd 0 cortia_channel

.control
save out xdut.vint xdut.vref vdd vdd#branch
* a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
* so the stepping is retried with other step factors when vint is found off vref. vref itself
* is checked against vdd/2 too, because a collapsed reference can leave vint beside it.
op
let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
set retries = 0
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  set retries = 1
  option gminfactor=3
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  set retries = 2
  option gminfactor=6
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  set retries = 3
  option gminfactor=1.5
  op
  let vint_err = (v(xdut.vint) - v(xdut.vref))*1000
end
if abs(vint_err) gt 50 or abs(v(xdut.vref) - v(vdd)/2) gt 0.05
  set retries = 4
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

* ramp, one period to settle, then three whole periods on a uniform grid
tran 0.2u 0.6m 0.3m 0.2u
linearize out xdut.vint xdut.vref vdd#branch
let phase = 2*pi*1e4*time
let swing = v(out) - mean(v(out))
let in_phase = 2*mean(swing*sin(phase))
let quadrature = 2*mean(swing*cos(phase))
let zt_mohm = sqrt(in_phase^2 + quadrature^2)/1n/1e6
let idd_ma = -mean(i(vdd))*1e3
let out_dc = mean(v(out))
echo "zt_mohm = $&zt_mohm"
echo "idd_ma = $&idd_ma"
echo "out_dc_v = $&out_dc"
let vint_mean = (mean(v(xdut.vint)) - mean(v(xdut.vref)))*1000
echo "vint_mean_mv = $&vint_mean"
.endc
.end
