* starting point for the channel's operating point
* only nets of cortia_channel and its ports, which keep their names when a cell is extracted
.nodeset v(xdut.vint)={vdd/2} v(xdut.vref)={vdd/2} v(xdut.vcm)={vdd/2} v(xdut.vcmi)={vdd/2-0.4}
.nodeset v(iin)={vdd/2-0.4} v(out)={vdd/2}
.nodeset v(xdut.ib_int)=0.72 v(xdut.ib_diff)=0.67 v(xdut.ib_reset)=0.63
.nodeset v(xdut.tapm)={vdd/2} v(xdut.tapi)={vdd*212/764} v(over)=0
