.include a2_opamp.sp
.include cd_bank.sp

.subckt differentiator vint out vcm d4 d3 d2 d1 d0 ibias settle vdd vss

xbank vint sum d4 d3 d2 d1 d0 vdd vss cd_bank
xamp sum vcm out ibias settle vdd vss a2_opamp

* rd 25 kohm, not lower because its noise dominates the channel
xrd sum out vss sky130_fd_pr__res_high_po w=1.41 l=107.2

* cfd 3.45 pF, rd cfd pole at 1.85 MHz, bottom plate on out
xcfd sum out sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38

* estimated wire loads
cws sum vss 20f
.ends differentiator
