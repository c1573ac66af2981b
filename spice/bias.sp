* bias mirrors and references of the cortia channel
.include ref_driver.sp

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

* nanoampere lines
* eight units in series act as one w=2 l=32 device, so about 1/64 of iref
xstack1 stack1 iref vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack2 stack2 iref stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack3 stack3 iref stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack4 stack4 iref stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack5 stack5 iref stack4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack6 stack6 iref stack5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack7 stack7 iref stack6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xstack8 vbp iref stack7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* eight-unit diode, about 20 nA in each unit that mirrors it
xdiode_p1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_p8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a four-unit series line feeds the four-unit sink diode, 1.2 nA a unit
xfeed1 feed1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed2 feed2 vbp feed1 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed3 feed3 vbp feed2 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfeed4 vbn vbp feed3 vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n2 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n3 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiode_n4 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference filters
* each reference hangs from its tap through a chain of lvt units, wells on the tap, so no
* junction on the reference has dc bias across it. The gate follows the lower of tap and
* reference, so the chain conducts exponentially in either direction on a large step and
* holds a few pS around zero.
xdrive_cmi tapi vcmi gate_cmi vbp vbn vdd vss ref_driver
xchain_cmi1 tapi gate_cmi chain_cmi1 tapi sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cmi2 chain_cmi1 gate_cmi chain_cmi2 tapi sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cmi3 chain_cmi2 gate_cmi chain_cmi3 tapi sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cmi4 chain_cmi3 gate_cmi vcmi tapi sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci vcmi vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* vref drives only gates in the reset loop, and one unit lets it settle faster
xdrive_ref tapm vref gate_ref vbp vbn vdd vss ref_driver
xchain_ref1 tapm gate_ref vref tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcr vref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* vcm reaches out one to one, so its chain has eight units
xdrive_cm tapm vcm gate_cm vbp vbn vdd vss ref_driver
xchain_cm1 tapm gate_cm chain_cm1 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm2 chain_cm1 gate_cm chain_cm2 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm3 chain_cm2 gate_cm chain_cm3 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm4 chain_cm3 gate_cm chain_cm4 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm5 chain_cm4 gate_cm chain_cm5 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm6 chain_cm5 gate_cm chain_cm6 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm7 chain_cm6 gate_cm chain_cm7 tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xchain_cm8 chain_cm7 gate_cm vcm tapm sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2.45 pF, because the tail noise of a2 couples into vcm through its 3 pF input device
xcc vcm vss sky130_fd_pr__cap_mim_m3_1 w=35 l=35

* estimated wire loads
cw1 pgate vss 20f
cw2 tapm vss 10f
cw3 tapi vss 10f
cw4 vbp vss 10f
cw5 vbn vss 10f

.ends bias
