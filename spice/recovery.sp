.subckt recovery vint iin vavg sum x pt nt vdd vss

* window on vavg against x
* each load carries about 2/3 of the tail, so a side trips near nut*ln(2) off x
xwin_a above_n vavg win_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwin_b below_n x win_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwin_tail win_tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwin_load_a above_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwin_load_b below_n pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold, charged while vavg is outside the window
xhold_a hold above_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_b hold below_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_sink hold nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhold_cap vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58

* idle, high once hold has fallen through the fade
* the pull-down is 160 times the fade device, so the mover is switched out only when the tail
* is down to some 20 pA. The mover keeps nulling the damper's mismatch while both fade, and R1
* never has to carry the mismatch of a tail of a few pA.
xidle_up idle pt vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xidle_down idle hold vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* damper pair on vint itself, not on vavg, because the averager's delay would make the landing ring
xpair_a pair_a vint pair_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_b pair_b x pair_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_tail pair_tail nt pair_fade vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpair_fade pair_fade hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_diode_a pair_a pair_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_diode_b pair_b pair_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_copy_b pair_bn pair_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpair_diode_bn pair_bn pair_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* damper, i(vint side) - i(x side) into iin
* the mirrors are small, because their gates must follow the tail as it fades into the pA range
xdamp_source iin pair_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdamp_sink iin pair_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mover, the same current into h's summing node, so that vh takes over what the damper carries
xmove_source move pair_a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmove_sink move pair_bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 m=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch into sum, with its well on x. Idle, move is parked on x, so the switch has no voltage
* across its channel or its junctions and leaks nothing into the TOhm node.
xswitch sum idle move x sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark move idle x vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends recovery
