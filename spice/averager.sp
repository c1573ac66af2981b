.subckt averager vint vavg nt vdd vss

* averager, a gm-c follower with its pole near 500 hz at tt
* a tone drives the pair into its tanh limits, which are symmetric, so vavg keeps the tone's mean
xavg_in vavg_mirror vint vavg_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavg_fb vavg vavg vavg_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavg_diode vavg_mirror vavg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavg_out vavg vavg_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xavg_tail vavg_tail nt vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
xavg_cap vss vavg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends averager
