* small cells for the model's netlist reader: bit 2 of the bank holds three units, one short

.subckt integrator iin vint vcmi ibias vdd vss
X0 fold2 iin tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.4
X1 tail iin fold2 tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.4
X2 fold1 vcmi tail tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.4
X3 tail vcmi fold1 tail sky130_fd_pr__pfet_01v8_lvt w=20 l=0.4
X4 vint iin sky130_fd_pr__cap_mim_m3_1 l=15.65 w=15.65
Cw0 iin vint 6f
.ends integrator

.subckt a2_opamp inn inp out ibias vdd vss
xm1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=2
xm2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=640 l=2
xm6 out stage1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5
.ends a2_opamp

.subckt cd_bank top bot d4 d3 d2 d1 d0 vdd vss
xcf0 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf1 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcb0_0 sw0 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb1_0 sw1 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb1_1 sw1 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_0 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_1 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_2 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_0 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_0 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
* bits 0 to 2 switch through a driver, bits 3 and 4 straight from their pins
xtn0 sw0 on0 bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xin0 on0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtn1 sw1 on1 bot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xin1 on1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtn2 sw2 on2 bot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
xin2 on2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xtn3 sw3 d3 bot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15
xtn4 sw4 d4 bot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15
.ends cd_bank

.subckt differentiator vint out vcm d4 d3 d2 d1 d0 ibias vdd vss
xbank vint sum d4 d3 d2 d1 d0 vdd vss cd_bank
xamp sum vcm out ibias vdd vss a2_opamp
xrd sum out vss sky130_fd_pr__res_high_po w=1.41 l=107.2
xcfd sum out sky130_fd_pr__cap_mim_m3_1 w=41.38
+ l=41.38
cws sum vss 20f $ wire
.ends differentiator
