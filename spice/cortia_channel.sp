* cortia transimpedance channel

.subckt cortia_channel iin out d4 d3 d2 d1 d0 iref settle over vdd vss
xbias iref tapi tapm ib_int ib_diff ib_reset vdd vss bias
xref tapi tapm settle vcmi vref vcm vdd vss references
xint iin vint vcmi ib_int over vdd vss integrator
xreset vint iin vref tapm ib_reset settle vdd vss reset_loop
xdiff vint out vcm d4 d3 d2 d1 d0 ib_diff settle vdd vss differentiator

* estimated wire loads between the cells
cw1 vint vss 30f
cw2 iin vss 20f
cw3 out vss 20f
.ends cortia_channel
