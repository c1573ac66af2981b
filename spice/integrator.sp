.include a1_ota.sp
.include overload.sp

.subckt integrator iin vint vcmi ibias over vdd vss
xota iin vcmi vint ibias vdd vss a1_ota
* 0.5 pf, 15.8 um square once the pdk adds its edge bias
* bottom plate on vint, because the bottom plate's parasitic to the substrate would load iin
xci iin vint sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* flag when iin leaves vcmi by about 40 mV, that is when a1 has railed
xover iin vcmi ibias over vdd vss overload
.ends integrator
