.include reset_bias.sp
.include h_amp.sp
.include h_net.sp
.include reset_return.sp
.include averager.sp

.subckt reset_loop vint iin vref ibias vdd vss
xbias ibias x vgr ih pt nt vdd vss reset_bias
* h and the reducer's buffer both take vref, so a supply step moves vh and x together
xamp sum vref vh ih vdd vss h_amp
xnet vint vavg sum vh vgr x vss h_net
xret vh iin vref x ibias pt nt vdd vss reset_return
xavg vint vavg nt vdd vss averager
.ends reset_loop
