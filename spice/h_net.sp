.subckt h_net vin avg sum fb vgr well clamp vss

* k = c1/c2 = 1/200, top plates on the summing node
xc1 sum vin sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1 $ 34 fF
xc2 sum fb sky130_fd_pr__cap_mim_m3_1 w=58 l=58 $ 6.8 pF

* r1 is one chain unit at a few TOhm. Its well sits on x, a low-impedance copy of vref,
* so the junction on sum has no dc bias across it and its leakage conductance (several pS
* at 70 C) shunts the virtual ground instead of bridging vin and sum.
xr1 sum vgr lim well sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* r1's input follows the average of vin but stops about 0.2 V above x, where r1 carries near
* 10 pA. With vint at the upper rail an unclamped r1 carried microamperes into sum, forward-biased
* sum's junction to x, and the buffer that holds x then sank iin, a latch that ngspice found as an
* operating point.
xlim avg clamp lim vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends h_net
