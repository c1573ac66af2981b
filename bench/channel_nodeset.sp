* starting point for the channel's operating point
* only nets of cortia_channel, which keep their names when a cell is extracted
.nodeset v(xdut.vint)={vdd/2} v(xdut.vref)={vdd/2} v(xdut.vcm)={vdd/2}
.nodeset v(xdut.vcmi)={vdd/2-0.4}
