A2 noise dominated by the mirror load
=====================================

The first A2 had a pfet_01v8_lvt pair of about 480 um2 per device, sized from
the flicker noise of the pair alone, and an nfet_01v8 mirror load of w=6 l=4.
Its input noise e2 was 53 nV/rtHz at 10 kHz at typical, against 13 nV/rtHz.
Each mirror device gave 36 nV/rtHz, almost all of it flicker noise, while each
input device gave 9 nV/rtHz. The mirror's drain noise is referred to the input
through gm3/gm1, which was about 0.4, and the flicker noise of nfet_01v8 per
unit area is far above that of the lvt pair.

The mirror is now nfet_01v8_lvt with w=32 l=14 (448 um2), the pair is w=640
l=2 and the tail carries about 65 uA. e2 is 11.8 nV/rtHz at typical and at
most 12.8 nV/rtHz at ff, 70 C, and the four devices of the first stage give
comparable shares of thermal and flicker noise. A larger mirror lowers its own
pole, which is set by 1/gm3 and the gate capacitance of both mirror devices.
With an Rz of 7 kOhm, a mirror of w=30 l=15 gave 50 degrees of phase margin at
ff, 70 C where w=32 l=12 gave 54 degrees and w=40 l=16 gave 47 degrees. Rz is
now 9.5 kOhm, and the final sizes give 57 degrees there.
