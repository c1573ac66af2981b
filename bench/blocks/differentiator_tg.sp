cd bank switch resistance and parking at vdd/2
.include $ROOT/spice/cd_bank.sp

vdd vdd 0 {vdd}
vtop top 0 {vdd/2}
vbot bot 0 {vdd/2}

* all cells on
xon top bot vdd vdd vdd vdd vdd vdd 0 cd_bank

* all cells off
xoff top bot 0 0 0 0 0 vdd 0 cd_bank

.control
op
let rn4 = 1/@m.xon.xtn4.msky130_fd_pr__nfet_01v8_lvt[gds]
let rp4 = 1/@m.xon.xtp4.msky130_fd_pr__pfet_01v8_lvt[gds]
let rn0 = 1/@m.xon.xtn0.msky130_fd_pr__nfet_01v8_lvt[gds]
let rp0 = 1/@m.xon.xtp0.msky130_fd_pr__pfet_01v8_lvt[gds]
let ron4 = rn4*rp4/(rn4 + rp4)
let ron0 = rn0*rp0/(rn0 + rp0)
let zero4 = 1/(2*pi*ron4*5.12e-12)
let zero0 = 1/(2*pi*ron0*0.32e-12)
let park_mv = 1000*max(v(xoff.sw4), v(xoff.sw0))
echo "ron_n_msb_ohm = $&rn4"
echo "ron_p_msb_ohm = $&rp4"
echo "ron_msb_ohm = $&ron4"
echo "ron_lsb_ohm = $&ron0"
echo "zero_msb_hz = $&zero4"
echo "zero_lsb_hz = $&zero0"
echo "off_cell_mv = $&park_mv"
.endc
.end
