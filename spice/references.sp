* filtered references of one cortia channel, with their settle bypass

.subckt references tapi tapm settle vcmi vref vcm vdd vss

* settle inverse, low in settle
xinvp settle_n settle vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn settle_n settle vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference filters
* an lvt transdiode pair conducts 24 fS at ss and 0 C, 6.9 pS at tt and 1.4 nS at ff and 70 C,
* so the references need the settle bypass after power-up. svt pairs fall under gmin at ss and 0 C.
xfi1 fmi fmi tapi tapi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi2 fmi fmi vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a1's tail couples into vcmi through its input device, and iin follows vcmi into the source capacitance.
* the pfet beside the mim is held in accumulation, since 0.5 V is near an nfet's threshold at ss
xci vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xcim vss vcmi vss vss sky130_fd_pr__pfet_01v8 w=5 l=8 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58

xfr1 fmr fmr tapm tapm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfr2 fmr fmr vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vref only drives small gates in the reset loop. the nfet in inversion holds the charge that
* its bypass switch puts on it at release to a fraction of a millivolt
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcrm vss vref vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 m=10 ad=1.45 as=1.45 pd=10.58 ps=10.58

* vcm reaches out one to one, so its pair is four times longer: at ff and 70 C the l=4 pair's
* own noise was 27 nV/rtHz through the 2.45 pF
xfc1 fmc fmc tapm tapm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfc2 fmc fmc vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a2's tail noise and supply ripple couple into vcm through its input device. the nfet in
* inversion beside the mim is denser than the mim
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35
xccm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=5 l=8 m=40 ad=1.45 as=1.45 pd=10.58 ps=10.58

* settle bypass
* each switch has its source and n-well on the tap, so that when off its channel and both
* junctions see only the tap-to-reference difference and nothing leaks onto the reference
xsi vcmi settle_n tapi tapi sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr vref settle_n tapm tapm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsc vcm settle_n tapm tapm sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw1 settle_n vss 5f
.ends references
