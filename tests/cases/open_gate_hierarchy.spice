* the same cell as a schematic, its buffer in a child cell
.subckt buffer vin x vdd vss
xa_in2 vb x tail vss sky130_fd_pr__nfet_01v8 w=8 l=4 $ sensed node
xa_in1 o1 vin tail vss sky130_fd_pr__nfet_01v8 w=8 l=4
xa_ld1 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xa_ld2 vb o1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xf x vb vdd vss sky130_fd_pr__nfet_01v8 w=2 l=1
cw vb 0 10f
.ends buffer

.subckt loop vin out vdd vss
xret vin x vdd vss buffer
xc out x sky130_fd_pr__cap_mim_m3_1 l=10 w=10
.ends loop
