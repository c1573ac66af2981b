* starting point for the channel's operating point
* the reset loop holds two integrators behind TOhm nodes, and ngspice converges only from
* near the solution. the shifts move the reset path's nodes for a dc input of +-5 nA.
.param vh_shift=0 dn_shift=0 dp_shift=0 vb_shift=0
.nodeset v(xdut.vint)={vdd/2} v(iin)=0.5
.nodeset v(xdut.xreset.vh)={vdd/2+vh_shift} v(xdut.xreset.x)={vdd/2} v(xdut.xreset.sum)={vdd/2}
.nodeset v(xdut.xreset.xamp.d2)=0.6
.nodeset v(xdut.xreset.xret.vb)={vdd/2+vb_shift} v(xdut.xreset.xret.gnf)={vdd/2+0.45+vb_shift}
.nodeset v(xdut.xreset.xret.gpf)={vdd/2-0.35+vb_shift}
.nodeset v(xdut.xreset.xret.dn)={0.33+dn_shift} v(xdut.xreset.xret.dp)={vdd-0.67+dp_shift}
.nodeset v(xdut.xreset.xret.o1)={vdd-1.05} v(xdut.xreset.xret.tail)=0.3
.nodeset v(xdut.xreset.xret.ga)={vdd/2+0.48+vh_shift} v(xdut.xreset.xret.gb)={vdd/2+0.48}
.nodeset v(xdut.xreset.xbias.p1)={vdd/2-0.7} v(xdut.xreset.xbias.p2)={vdd/2+0.13}
.nodeset v(xdut.xreset.xbias.p3)={vdd/2-0.52} v(xdut.xreset.xbias.p4)={vdd/2+0.3}
.nodeset v(xdut.xreset.vgr)={vdd/2-0.35} v(xdut.xreset.pt)={vdd-0.9} v(xdut.xreset.nt)=0.44
.nodeset v(xdut.ib_reset)=0.62
.nodeset v(xdut.xdiff.xamp.pbias)={vdd-1.2} v(xdut.xdiff.xamp.pmid)={vdd-1.2}
.nodeset v(xdut.xdiff.xamp.pquiet)={vdd-1.2} v(xdut.vcm)={vdd/2} v(xdut.ib_diff)=0.69
.nodeset v(xdut.xdiff.xamp.tail)={vdd-0.3} v(xdut.xdiff.xamp.mirror)=0.72
.nodeset v(xdut.xdiff.xamp.stage1)=0.8 v(xdut.xdiff.xamp.comp)=0.8 v(xdut.xdiff.sum)={vdd/2}
