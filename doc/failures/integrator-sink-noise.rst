A1 noise dominated by the fold sinks
====================================

In a folded cascode with a PMOS input pair, each NMOS sink carries half the
tail current plus the cascode current, so its gm is 80 to 100 percent of that
of an input device. Its drain noise is referred to the input almost one to
one, and the flicker noise of nfet_01v8 is far above that of the
pfet_01v8_lvt pair. With sinks of w=148 l=1, e1 was 46 nV/rtHz at 10 kHz, of
which each sink gave 32 nV/rtHz and each input device 6 nV/rtHz.

The sinks are now l=8 with about 5600 um2 each, and the bias reference has
the same length so that the mirror ratio holds. With them e1 is
12.2 nV/rtHz at typical and at most 12.5 nV/rtHz at the corners.

A longer input pair (l=0.8 in place of l=0.5) was also tried to lower its
output conductance. Its larger gate capacitance loads iin, and the noise
referred to iin rose from 4.7 to 8.5 fA/rtHz, so the pair was shortened to
l=0.4 instead.
