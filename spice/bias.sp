* bias mirrors and references of the cortia channel

.subckt bias iref vcmi vref vcm ib_int ib_diff ib_reset vdd vss

* reference current input
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirror, long l for output resistance
xmp0 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp1 ib_int pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp2 ib_diff pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 2 uA for the reset loop
xmp3 ib_reset pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider, 360 kohm in all, so 5 uA at 1.8 V
* 0.5 V tap at 100k/360k of vdd and the mid tap at vdd/2
xr1 vdd tapm vss sky130_fd_pr__res_high_po w=0.69 l=382
xr2 tapm tapi vss sky130_fd_pr__res_high_po w=0.69 l=170
xr3 tapi vss vss sky130_fd_pr__res_high_po w=0.69 l=212

* reference filters
* lvt transdiode pairs sit between 0.2 and 4 nS over the corners, so the
* divider noise is filtered below 0.6 kHz. svt pairs fall under gmin at ss and 0 C.
xfi1 fmi fmi tapi tapi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfi2 fmi fmi vcmi vcmi sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xci vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

xfr1 fmr fmr tapm tapm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfr2 fmr fmr vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
* vref only drives small gates in the reset loop
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* vcm reaches out one to one, so its pair is four times longer: at ff and 70 C the l=4 pair's
* own noise was 27 nV/rtHz through the 2.45 pF
xfc1 fmc fmc tapm tapm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfc2 fmc fmc vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 2.45 pF, because the tail noise of a2 couples into vcm through its 3 pF input device
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* estimated wire loads
cw1 pgate vss 20f
cw2 tapm vss 10f
cw3 tapi vss 10f

.ends bias
