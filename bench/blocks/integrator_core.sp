integrator alone: flatness of its transimpedance with the channel's source and load
.include $ROOT/spice/integrator.sp

* iin has no dc path but the 1e12 ohm stand-in below, so junction gmin must stay out of it
.option gmin=1e-15

vsup vdd 0 {vdd}
vcmi vcmi 0 0.5
vmid mid 0 {vdd/2}
vlow low 0 {1-vdd/2}
ibias 0 ibias 10u

xdut iin vint vcmi ibias dut_over vdd 0 integrator
iin 0 iin dc 0 ac 1
cs iin 0 2p

* cd at code 16 into the differentiator's summing node, and the reset loop's input
xcd vint mid sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2 m=6
xcb vint mid sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5 m=16
creset vint 0 0.3p

* reset loop stand-in, holds vint at vdd/2
rdc1 vint iin 1e12
rdc2 iin low 1e12

.control
save vint iin mid
op
let vint_offset = abs(v(vint) - v(mid))*1000
echo "vint_offset_mv = $&vint_offset"

ac dec 20 1e4 1e7
let zt = mag(v(vint))
meas ac zt_10k find zt at=1e4
meas ac zt_1m find zt at=1e6

* an ideal integrator keeps zt*f constant
let droop = db(zt_1m*1e6/(zt_10k*1e4))
let flatness = abs(droop)
echo "droop_1m_db = $&droop"
echo "flatness_1m_db = $&flatness"
.endc
.end
