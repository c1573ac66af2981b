.subckt settle_driver vint vh tap ibias d_en d_off vdd vss

* tail gate, switched between the 2 uA diode and vss
xgate_n tail_gate d_en ibias vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_p tail_gate d_off ibias vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_off tail_gate d_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tails, units of the 2 uA diode. The input tail bounds the output current, and so the
* current that the return path must carry in a slew, to what the reducer can pass at ss.
xtail_in1 in_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_in2 in_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xtail_fb fb_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair near weak inversion, vint against the tap
xin_ref load tap in_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xin_sig out vint in_tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feedback pair in strong inversion for vh's range, vh's high-passed copy against the tap
xfb_ref load tap fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_sig out fb fb_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback through a high pass, so that the driver has its open-loop gain at dc and vint
* settles on the tap rather than ks times vh's offset from it. the pfets in triode hold fb on the
* tap at dc, also while the driver is off, so fb is never a floating node
xfb_cap fb vh sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xfb_r1 fb vss fb_r1 tap sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfb_r2 fb_r1 vss fb_r2 tap sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfb_r3 fb_r2 vss fb_r3 tap sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
xfb_r4 fb_r3 vss tap tap sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78

* mirror load
xload load load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror out load vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off, every inner node on vdd, so no device conducts and the pair's gates see no channel
xpark_load load d_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_out out d_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_in in_tail d_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_fb fb_tail d_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output switch
xout_n vh d_en out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout_p vh d_off out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends settle_driver
