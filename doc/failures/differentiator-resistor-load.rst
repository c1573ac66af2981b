Resistor loads in the A2 first stage
====================================

Resistor loads (res_high_po of 30 kOhm) were tried in place of the NMOS mirror
to remove its flicker noise. A replica branch set the second-stage current so
that the first-stage output sat at the gate voltage of the output device with
no systematic offset. e2 rose to 110 nV/rtHz at 10 kHz.

A resistor-loaded pair with a single-ended output has a gain of only
gm1 R/2, about 7 here, because headroom holds I R near 0.85 V. The
flicker noise of the second stage and of its replica bias is referred to the
input through that small gain, and the tail noise is no longer cancelled by a
mirror. The replica also made the second-stage current depend steeply on the
resistor value. The NMOS mirror was kept and made larger instead.
