Recovery released with the damper still carrying current
========================================================

The first recovery path cut its pair's tail current when the release hold ran
out. The damper's output into iin and the mover's output into h's summing node
are separate mirror copies at different drain voltages (about 0.5 V and 0.9 V),
so when the mover has balanced, the damper still carries a standing current of
a few percent of its 5.8 nA tail. Cutting the tail turned that into a step of
input current of about 0.1 to 0.4 nA, far above the few pA that the linear loop
can absorb without moving vint, because after release vint settles to the
residual current divided by k·G, about 13 mV per pA at zero input. In
recovery_pos at tt and 27 C (schematic) vint jumped from +4.6 mV to -65 mV at
each release, the window tripped again, and the path cycled with a period of
2.2 ms to the end of the 15 ms run.

The tail now fades before it is cut. A follower from hold drives a device in
series with the tail, so the tail current falls by a factor of about 1000 while
hold falls from about 0.9 to 0.6 V, and the switches open only at about 0.45 V.
The mover keeps balancing the damper throughout, so the standing current falls
with the tail. The same recovery_pos run then settled in 0.52 ms and stayed
within 18 mV to the end of the run.
