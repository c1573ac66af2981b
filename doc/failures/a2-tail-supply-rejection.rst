Supply rejection through A2's tail
==================================

The psr bench (`signoff sim signoff/cortia.toml psr --corner tt`, schematic) puts 1 V of ac on vdd and refers out at 10 kHz to the input through the transimpedance of the same run. With the settle switches in place and A2's bias as before it read 10.3 nA/V at tt and 0 C, 18.6 nA/V at ss and 0 C and 10.8 nA/V at ff and 0 C, against 2 nA/V. vcm moved 9 to 21 mV/V and out followed it one to one, while vcmi moved 9 to 12 mV/V.

vcm is coupled to A2's tail node through the 3 pF gate of xm2, and the tail node moves because the tail current does. pquiet follows vdd only through a capacitive divider, the gates of the tail and output devices and xcf against their gate-drain capacitance, and at 10 kHz it lagged vdd by 8 mV/V at tt and 20 mV/V at ss and 0 C. At ss and 0 C the tail has only 0.23 V across it, so its gate-drain capacitance and its output conductance (8.1 uS, a2_bias bench at ss) are those of a device near triode.

The tail was made a true mirror of seven w=60 l=4 units of its diode, and the output device was given its own unfiltered l=1 diode, so that its gate-drain capacitance no longer loads pquiet. The tail then runs at 69 uA and gm1 is 0.56 mS at tt, but psr rose to 11.9 nA/V at tt and 0 C and 27.9 nA/V at ss and 0 C, because the tail's gm rose with its current. Units of w=120 gave 12.2 and 23.7 nA/V and are not kept.

vcmi alone is about 1.1 nA/V at tt and 1.5 nA/V at ff and 70 C, because iin follows it and drives the 2 pF source. The row therefore needs both a quieter vcm and a quieter vcmi. Capacitors of 70x70 and 50x50 um on vcm and pquiet reach about 2 mV/V at tt, but take 7,400 um2 of MIM against the 2,000 um2 planned for the reference filters. The row stays open.
