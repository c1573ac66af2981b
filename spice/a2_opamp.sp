.subckt a2_opamp inn inp out ibias settle vdd vss

* bias, long so that its flicker noise stays out of the tail
xmb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb3 pout ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* tail diode, one unit of the tail
xmb2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* output stage diode, its own because the output device is short. it is not filtered,
* because the output stage's noise is divided by the first stage's gain.
xmb4 pout pout vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* bias filter
* the tail's noise moves the tail node, which couples through the pair's 3 pF into the
* high-impedance vcm reference and reaches out one to one. the bias is filtered below 1 kHz for that.
xmf1 pmid pmid pbias pbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmf2 pmid pmid pquiet pquiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pquiet must follow vdd, or the tail current moves with the supply. the mos capacitor is lvt
* because its gate sits only one tail vsg below vdd
xcf pquiet vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcfm vdd pquiet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* settle bypass of the bias filter, source and n-well on pbias so that nothing leaks onto pquiet when off
xsinvp settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinvn settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsf pquiet settle_n pbias pbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, seven units of the diode, long for their own flicker noise. narrow units
* keep down the gate-drain capacitance that pulls pquiet off vdd
xmt1 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt2 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt3 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt4 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt5 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt6 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xmt7 tail pquiet vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=4 ad=8.7 as=8.7 pd=60.58 ps=60.58

* input pair, lvt and short so the tail keeps 0.32 V at vcm = 0.85 V in ss at 0 C and stays
* out of triode. 1280 um2 each for flicker, deep in weak inversion for gm1 of 0.61 mS
xm1 mirror inn tail tail sky130_fd_pr__pfet_01v8_lvt w=1280 l=1 nf=16 ad=185.6 as=208.8 pd=1284.64 ps=1445.22
xm2 stage1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=1280 l=1 nf=16 ad=185.6 as=208.8 pd=1284.64 ps=1445.22

* mirror load
* its noise reaches the input through gm3/gm1, so it is large (448 um2). it is lvt and only
* 14 um long because longer devices need a vgs that puts the pair in triode when hot
xm3 mirror mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=14 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm4 stage1 mirror vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=14 ad=9.28 as=9.28 pd=64.58 ps=64.58

* second stage, 234 uA for an output pole well above the 5 to 7 MHz crossover
xm6 out stage1 vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58
xm7 out pout vdd vdd sky130_fd_pr__pfet_01v8 w=250 l=1 ad=72.5 as=72.5 pd=500.58 ps=500.58

* miller compensation, cc 1.59 pF for gbw near 50 MHz
* rz of 9.5 kohm moves the zero into the left half plane, where it offsets the mirror and output poles
xrz stage1 comp vss sky130_fd_pr__res_high_po w=1.41 l=40
xcc out comp sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* estimated wire loads
cw1 tail vss 10f
cw2 mirror vss 5f
cw3 stage1 vss 5f
cw4 comp vss 5f
cw5 pbias vss 10f
cw7 pout vss 10f
cw6 out vss 20f
.ends a2_opamp
