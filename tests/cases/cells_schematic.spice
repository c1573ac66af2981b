* The cells of bench ac
* integrator
.subckt integrator iin vint vcmi ibias vdd vss
xm0 vdd mirror top2 vdd sky130_fd_pr__pfet_01v8 w=10 l=1
.ends integrator
* reset_loop
.subckt reset_loop vint iin vref ibias vdd vss
xm0 vdd vh x vdd sky130_fd_pr__pfet_01v8 w=1 l=1
.ends reset_loop
* bias
.subckt bias iref vcmi vref vcm ib_int ib_diff ib_reset vdd vss
xr iref vss sky130_fd_pr__res_high_po w=1.41 l=10
.ends bias
