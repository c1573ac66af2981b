.subckt ref_driver tap ref gate vbp vbn vdd vss

* followers on one source node, so the lower of tap and ref sets the level
xfollow_tap vss tap lift lift sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfollow_ref vss ref lift lift sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_lift lift vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* translinear drop
* every unit has its well on its source, so gate sits vsg(d1) + vsg(d2) + vsg(d3)
* - vsg(f1) - vsg(f2) below the lower terminal, and a chain unit then carries
* i_d^3 / (i_f1 i_f2), about 1 pA, whatever the process
xdrop1 drop1 drop1 lift lift sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrop2 drop2 drop2 drop1 drop1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_drop_top drop2 vbn sink_drop vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_drop_bottom sink_drop vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xfollow_drop vss drop2 rise rise sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_rise rise vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrop3 gate gate rise rise sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_gate_top gate vbn sink_gate vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink_gate_bottom sink_gate vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cw_lift lift vss 5f
cw_drop1 drop1 vss 2f
cw_drop2 drop2 vss 5f
cw_rise rise vss 5f
cw_gate gate vss 5f
.ends ref_driver
