* a flat cell as Magic extracts one, with the buffer's pair, a mirror and wiring
.subckt loop vin out vdd vss
X0 xret_tail x xret_vb vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X1 xret_o1 vin xret_tail vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X2 vdd xret_o1 xret_o1 vdd sky130_fd_pr__pfet_01v8 w=2 l=2
X3 vdd xret_o1 xret_vb vdd sky130_fd_pr__pfet_01v8 w=2 l=2
X4 vdd xret_vb x vss sky130_fd_pr__nfet_01v8
+ w=2 l=1
X5 xret_vb x vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
X6 out x sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 x vss 1.2e-16
C1 xret_vb x 3e-17
.ends loop
