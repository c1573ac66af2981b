.include a1_ota.sp

.subckt integrator iin vint vcmi ibias vdd vss
xota iin vcmi vint ibias vdd vss a1_ota
* 0.5 pf, 15.8 um square once the pdk adds its edge bias
xci vint iin sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends integrator
