.subckt cd_bank top bot d4 d3 d2 d1 d0 vdd vss

* fixed 15 pF
* every mim has its bottom plate on top, so the plate's parasitic to substrate loads the
* integrator output and not the summing node
xcf0 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf1 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf2 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf3 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf4 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2
xcf5 bot top sky130_fd_pr__cap_mim_m3_1 w=35.2 l=35.2

* binary bank of 0.32 pF unit cells
xcb0_0 sw0 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb1_0 sw1 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb1_1 sw1 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_0 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_1 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_2 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb2_3 sw2 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_0 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_1 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_2 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_3 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_4 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_5 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_6 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb3_7 sw3 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_0 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_1 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_2 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_3 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_4 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_5 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_6 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_7 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_8 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_9 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_10 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_11 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_12 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_13 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_14 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5
xcb4_15 sw4 top sky130_fd_pr__cap_mim_m3_1 w=12.5 l=12.5

* transmission gates
* lvt, because standard devices barely conduct at vdd/2 in ss at 1.7 V and 0 C. widths follow
* the cell size so that every cell's series zero stays above 50 MHz
xtn0 sw0 on0 bot vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp0 sw0 off0 bot vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtn1 sw1 on1 bot vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp1 sw1 off1 bot vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn2 sw2 on2 bot vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtp2 sw2 off2 bot vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtn3 sw3 on3 bot vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtp3 sw3 off3 bot vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtn4 sw4 on4 bot vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtp4 sw4 off4 bot vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* an off cell is parked at vss so that it never floats, and then it loads only top
xpd0 sw0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd1 sw1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd2 sw2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd3 sw3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpd4 sw4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* gate drivers
xin0 off0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip0 off0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn0 on0 off0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp0 on0 off0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin1 off1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip1 off1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn1 on1 off1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp1 on1 off1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin2 off2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip2 off2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn2 on2 off2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp2 on2 off2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin3 off3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip3 off3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn3 on3 off3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp3 on3 off3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xin4 off4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xip4 off4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xbn4 on4 off4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xbp4 on4 off4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* estimated wire loads
cws0 sw0 vss 5f
cws1 sw1 vss 7f
cws2 sw2 vss 9f
cws3 sw3 vss 11f
cws4 sw4 vss 13f
cwn0 on0 vss 2f
cwf0 off0 vss 2f
cwn1 on1 vss 2f
cwf1 off1 vss 2f
cwn2 on2 vss 2f
cwf2 off2 vss 2f
cwn3 on3 vss 2f
cwf3 off3 vss 2f
cwn4 on4 vss 2f
cwf4 off4 vss 2f
.ends cd_bank
