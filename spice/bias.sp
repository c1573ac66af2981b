* bias mirrors and divider taps of the cortia array, shared by its channels

.subckt bias iref tapi tapm ib_int ib_diff ib_reset vdd vss

* reference current input
xmn0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 pgate iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* pmos mirror of w=4 l=2 units, 2 uA each
* every output is built from the same unit, because a w=4 device beside w=20 devices
* falls in another width bin and ran 19% high
xmp0a pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0b pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0c pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0d pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp0e pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 10 uA to the integrator
xmp1a ib_int pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1b ib_int pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1c ib_int pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1d ib_int pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp1e ib_int pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 10 uA to the differentiator
xmp2a ib_diff pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2b ib_diff pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2c ib_diff pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2d ib_diff pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2e ib_diff pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 2 uA to the reset loop
xmp3 ib_reset pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider, 360 kohm in all, so 5 uA at 1.8 V
* 0.5 V tap at 100k/360k of vdd and the mid tap at vdd/2
xr1 vdd tapm vss sky130_fd_pr__res_high_po w=0.69 l=382
xr2 tapm tapi vss sky130_fd_pr__res_high_po w=0.69 l=170
xr3 tapi vss vss sky130_fd_pr__res_high_po w=0.69 l=212

* estimated wire loads
cw1 pgate vss 20f
cw2 tapm vss 10f
cw3 tapi vss 10f
.ends bias
