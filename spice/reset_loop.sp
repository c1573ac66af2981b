.include reset_bias.sp
.include h_amp.sp
.include h_net.sp
.include reset_return.sp
.include averager.sp
.include settle_control.sp
.include settle_switch.sp
.include settle_driver.sp

.subckt reset_loop vint iin vref tapm ibias settle vdd vss
xbias ibias x vgr ih pt nt vdd vss reset_bias
* h and the reducer's buffer both take vref, so a supply step moves vh and x together
xamp sum vref ho ih vdd vss h_amp
xnet vint vavg sum vh vgr x clamp vss h_net

* clamp level of r1's input, one replica of xlim at a pt unit's current above x
xclamp_source clamp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_replica clamp clamp x vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_return x nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xret vh iin vref x ibias pt nt vdd vss reset_return
xavg vint vavg nt vdd vss averager

* settle, h a follower that holds sum at its own null while the driver sets vh
xsettle settle nt f_on f_off b_on b_off d_en d_off vdd vss settle_control
xswitch ho vh sum x f_on f_off b_on b_off vdd vss settle_switch
* vavg tied to vint in settle, so that r1 does not go on integrating the averager's memory of
* the overload for a millisecond after release, which at ff and 70 C left vint 65 mV off
xavg_set_n vavg f_on vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xavg_set_p vavg f_off vint vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the driver takes vref's tap, never x, because x is held only through the reducer's nanoamp
* followers and moves with the transdiodes' current, and never vref itself, because the driver's
* gate charge would land on vref's filter when it turns off after the bypass has opened
xdriver vint vh tapm ibias d_en d_off vdd vss settle_driver
.ends reset_loop
