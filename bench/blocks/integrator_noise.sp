integrator noise referred to iin and a1 input voltage noise
.include $ROOT/spice/integrator.sp

* iin has no dc path but the 1e12 ohm stand-in, so junction gmin must stay out of it
.option gmin=1e-15
* klu breaks .noise
.option sparse
.param vcmi=0.5

vsup vdd 0 {vdd}
vcmi vcmi 0 {vcmi}
vvg vvg 0 {vdd/2}
vlow vlow 0 {2*vcmi-vdd/2}
ibias 0 ibias 10u

* integrator with source and loads
xdut iin vint vcmi ibias dut_over vdd 0 integrator
iin 0 iin dc 0 ac 1
cs iin 0 2p
cred iin 0 50f
cd vint vvg 20p
creset vint 0 0.3p

* reset loop stand-in, holds vint at vdd/2 and adds about 0.2 fa/rthz
rdc1 vint iin 1e12
rdc2 iin vlow 1e12

* a1 open loop for e1
vsupol vddol 0 {vdd}
ibiasol 0 ibiasol 10u
vinp olinp 0 dc {vcmi} ac 1
xol olinn olinp olout ibiasol vddol 0 a1_ota
rol1 olout olinn 1e9
rol2 olinn vlow 1e9
cgnd olinn 0 1
cdol olout vvg 20p
cciol olout 0 0.43p
cresetol olout 0 0.3p

.control
save vint vdd olout vsup#branch
op
let vint_err_mv = (v(vint) - v(vdd)/2)*1000
let idd_ma = -i(vsup)*1000
echo "vint_err_mv = $&vint_err_mv"
let op_ok = 1
if abs(vint_err_mv) > 50
  let op_ok = 0
end
echo "op_ok = $&op_ok"
echo "idd_ma = $&idd_ma"

* noise keeps no data while a save list is active
delete all
noise v(vint) iin dec 1 1e4 1e4
let in_fa = inoise_spectrum*1e15
echo "in_int_fa = $&in_fa"
destroy all

noise v(olout) vinp dec 1 1e4 1e4
let e1_nv = inoise_spectrum*1e9
echo "e1_nv = $&e1_nv"
.endc
.end
