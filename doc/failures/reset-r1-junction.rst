Junction of r1 across the summing node when hot
===============================================

r1 was first drawn with its n-well on vin, which leaves its drain junction
(p+ on sum, well on vin) in parallel with the channel. The junction has no dc
bias across it, so it moves no operating point, but its small-signal
conductance is Is/UT. At 70 C that is several pS for a w=2 l=2 device, against
1.2 pS of channel. The loop bench showed fz at 22 Hz at tt and 70 C and 27 Hz
at ff and 70 C, against 2.4 Hz at 27 C, and the zero-input margin fell to 50
degrees with the zero almost on the crossover. A bench that drove H alone gave
an integral path ten times larger at 70 C while r1's own gds grew 2.3 times,
which located the extra path.

The well now sits on x, the reducer's input node, which is held at vref by its
buffer. The junction on sum then shunts the virtual ground of h_amp instead of
bridging vin and sum, and fz is 5.2 Hz at tt and 70 C and 6.6 Hz at ff and
70 C. Its dc current is the junction conductance times the few millivolts
between sum and x, which moves vint by up to about 7 mV at 70 C.
