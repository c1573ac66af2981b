.include reset_bias.sp
.include h_amp.sp
.include h_net.sp
.include reset_return.sp
.include averager.sp

.subckt reset_loop vint iin vref ibias vdd vss
xbias ibias x vgr ih pt nt vdd vss reset_bias
* h and the reducer's buffer both take vref, so a supply step moves vh and x together
xamp sum vref vh ih vdd vss h_amp
xnet vint vavg sum vh vgr x clamp vss h_net

* clamp level of r1's input, one replica of xlim at a pt unit's current above x
xclamp_source clamp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_replica clamp clamp x vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclamp_return x nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xret vh iin vref x ibias pt nt vdd vss reset_return
xavg vint vavg nt vdd vss averager
.ends reset_loop
