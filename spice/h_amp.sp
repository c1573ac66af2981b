.subckt h_amp inn inp out ibias vdd vss

* bias, 1 uA sunk from ibias
xm_ref ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.9 uA diode
xm_tail tail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.4 uA

* input stage
xm_in1 d1 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom at 1.7 V, 10 um2 for flicker
xm_in2 d2 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt for headroom at 1.7 V, 10 um2 for flicker
xm_ld1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 16 um2, flicker of the load set the output noise
xm_ld2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
xm_out out d2 vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l 4x the load
xm_src out ibias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2.3 uA

* miller compensation
xrz d2 cz vss sky130_fd_pr__res_high_po w=0.35 l=20 $ about 20 kOhm, zero moved past the crossover
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF for 1.7 MHz crossover
.ends h_amp
