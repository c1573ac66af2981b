Nanoampere mirrors scaled by width
==================================

The first reset bias sized its nanoampere sources by width against one diode,
for example a pfet_01v8 of w=0.5 l=4 beside a w=2 l=4 diode for a quarter of
the current. The operating point showed 33 nA where 6.8 nA was meant, and a
w=8 nfet beside a w=2 diode gave 20% more than four times the diode current.
The kit's models are binned by width (0.42, 0.55, 1, 3, 5 and 7 um) and by
length, and in weak inversion the bins disagree on threshold and slope far more
than in strong inversion. The translinear chain that biases r1 then lost its
headroom, and vgr sat at 0.08 V.

Every nanoampere source and sink is now built from w=2 l=4 units, as separate
instances in parallel or in series, and every chain device is the same w=2 l=2
unit as r1. The remaining error between units is drain-induced, about 6% for a
0.45 V difference in drain voltage.
