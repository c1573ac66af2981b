.subckt h_net vin avg sum fb vgr well clamp vss

* k = c1/c2 = 1/200, top plates on the summing node
xc1 sum vin sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ 34 fF
xc2 sum fb sky130_fd_pr__cap_mim_m3_1 w=58 l=58 $ 6.8 pF

* r1 is two chain units in parallel, at about a TOhm, drawn as one device of two fingers with sum
* on the shared middle diffusion. Its well sits on x, a low-impedance copy of vref, so that the
* junctions on sum carry only what the offset between x and sum drives through their conductance,
* which at 70 C is of the order of r1's own. That current must pass r1, which toward the lower rail
* carries at most about ut/r1: with one unit and sum on an end diffusion, whose trench edge leaks
* most, a few millivolts of offset at tt and 70 C left no operating point in range, and vint sat at
* the lower rail (Reset loop held off by junction leakage). Two units double what r1 can carry, and
* the shared middle diffusion has about a fifth of the trench edge.
xr1a sum vgr lim well sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.58 pd=2.29 ps=4.58
xr1b sum vgr lim well sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.29 as=0.58 pd=2.29 ps=4.58

* r1's input follows the average of vin but stops about 0.2 V above x, where r1 carries near
* 10 pA. With vint at the upper rail an unclamped r1 carried microamperes into sum, forward-biased
* sum's junction to x, and the buffer that holds x then sank iin, a latch that ngspice found as an
* operating point.
xlim avg clamp lim vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends h_net
