Sign of the current ratio in double injection
=============================================

The loop gain of A1 is found by injecting a voltage and then a current at the
OTA output and combining the two ratios as
T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(a)/v(b). When the two currents
are both taken as leaving the injection point (i_a towards the OTA output and
i_b towards Ci and Cd), the current ratio is Ti = i_a/i_b. Taken as -i_a/i_b,
it gave a loop phase of +88 degrees at crossover in place of -92 degrees.

The sign check on a single-pole loop passed with either sign, because that
loop carried its RC load on the amplifier side of the break. The current then
sees an almost infinite impedance beyond the break, Ti grows without bound
and T tends to Tv whatever the sign of Ti. A check loop for this method must
have its load beyond the break (a transconductor into a resistor, with the
capacitor on the far side). With that loop, T = 100/(1 + s/(2 pi 1 MHz)) is
recovered exactly with Ti = i_a/i_b.
