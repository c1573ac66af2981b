Long lvt mirror pushes the A2 pair into triode when hot
=======================================================

A mirror load of nfet_01v8_lvt with w=10 l=20 was tried for its low flicker
noise. Long lvt devices have a much higher threshold than short ones, and this
mirror needed a gate voltage of 1.11 V at typical and 1.16 V at 70 C. The pair
drain on the diode side then sat 0.15 V below the tail at 70 C, so that input
device was at the edge of triode. e2 rose from 13 nV/rtHz when cold to
30 nV/rtHz at tt, 70 C and to 37 nV/rtHz at ff, 70 C, because the tail and
bias noise were no longer cancelled, and the output offset reached 8 mV.

The mirror is now w=32 l=14, which needs about 0.76 V at typical. The pair
keeps at least 0.52 V across it at every corner, and the tail keeps 0.235 V at
ss, 1.7 V, 0 C.
