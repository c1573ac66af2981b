R1 rectified a large tone
=========================

A 14 nA, 10 kHz tone on 5 nA of DC input, ramped in over five periods, drove
vint's mean 637 mV below vref at tt and 0 C, and the transimpedance of that
tone fell 46% against a 1 nA tone (idle bench, ``signoff sim
signoff/cortia.toml idle --corner tt``, schematic of the reset loop without any
recovery path). A1 then clipped on every half cycle.

The cause is R1 in h_net. Its source was vint itself and its gate vgr sits
about 0.4 V below vref. On the positive half cycles vint reaches vref + 0.45 V,
so R1's source-gate voltage grows from 0.4 to about 0.75 V and it conducts some
10^4 times its idle current into the summing node. On the negative half cycles
the summing node is the higher terminal and the current stays at its idle
level. H integrates the rectified current, and the loop settles only once
vint's mean has fallen by about the tone's amplitude.

R1's source now takes vavg, the output of a gm-C follower (averager) with a
pole near 500 Hz at tt. A tone drives the follower's pair into its tanh limits,
which are symmetric, so vavg keeps the tone's mean and carries a ripple of
about 5 mV, and R1 sees no swing. The pole lies in H's integral path only. The
same runs then gave 0.034% at 0 C and 0.061% at 70 C with the mean 3.9 and
0.6 mV off vref (tt), 0.042% and 0.073% at ff, and 0.030% and 0.055% at ss,
against 2%. The follower's
own offset of 0.3 to 1.9 mV over the corners adds to vint's DC error.
