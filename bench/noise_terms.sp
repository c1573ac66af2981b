cortia noise terms: input noise at 10 kHz with 1 nA dc input, by device
.include $ROOT/spice/cortia_channel.sp
.include $ROOT/bench/channel_nodeset.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
iref vdd iref 10u

iin 0 iin dc 1n ac 1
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

* the last argument keeps each generator's own density in the noise plot
noise v(out) iin lin 1 10k 10k 1
setplot noise1
let in_fa = inoise_spectrum*1e15
echo "in_fa = $&in_fa"
print all > terms.txt
.endc
.end
