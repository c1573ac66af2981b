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

xdut iin out d4 d3 d2 d1 d0 iref vdd 0 cortia_channel

.control
* zero, then +5 nA and -5 nA into iin
op
let err_zero = (v(xdut.vint) - v(xdut.vref))*1000
ac lin 1 10k 10k
let z_zero = mag(v(out))

alterparam dc_side = 1
reset
op
let err_pos = (v(xdut.vint) - v(xdut.vref))*1000
ac lin 1 10k 10k
let z_pos = mag(v(out))

alterparam dc_side = -1
reset
op
let err_neg = (v(xdut.vint) - v(xdut.vref))*1000
ac lin 1 10k 10k
let z_neg = mag(v(out))

let change_pos = 20*log10(ac2.z_pos/ac1.z_zero)
let change_neg = 20*log10(ac3.z_neg/ac1.z_zero)
let change = max(abs(change_pos), abs(change_neg))
let offset = max(max(abs(op1.err_zero), abs(op2.err_pos)), abs(op3.err_neg))
let err_zero = op1.err_zero
let err_pos = op2.err_pos
let err_neg = op3.err_neg
echo "vint_err_mv = $&err_zero"
echo "vint_err_pos_mv = $&err_pos"
echo "vint_err_neg_mv = $&err_neg"
echo "vint_offset_mv = $&offset"
echo "zt_change_pos_db = $&change_pos"
echo "zt_change_neg_db = $&change_neg"
echo "zt_change_db = $&change"
.endc
.end
