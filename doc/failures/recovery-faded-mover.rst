Operating points with the mover switched in
===========================================

The recovery path moves H's output by switching a copy of the damper's current
(the mover) into the summing node. Its tail current fades with the hold node
before the switch opens. Each arrangement of the fade and the switch tried so
far either leaves a second DC state, or leaves ngspice without an operating
point of the channel. The figures below are from the operating point of the
channel at 0, +5 and -5 nA with the nodesets of the channel alone, run on the
schematic of spice/recovery.sp inside reset_loop.

- With the tail faded through a follower from hold and the switch opened only
  at about 0.45 V on hold, a state exists in the band between the two. There
  the tail is under 1 pA, the mover's mismatch of a few femtoamperes is carried
  by R1, and vint sits 17 to 23 mV from vref with vavg exactly on the window's
  threshold, which holds hold at 0.47 V (tt, ff, 0 and 70 C). The fix is a fade
  device on hold itself and a pull-down of the idle inverter 160 times
  stronger, so the switch opens while the tail is still near 20 pA. R1 then
  never carries the mover's mismatch, because the mover's conductance exceeds
  R1's by three decades down to that tail.
- With that fix, ngspice finds no operating point at ff and 0 C at 0 and -5 nA
  (gmin and source stepping fail, then the transient op), nor at tt and 0 C at
  +5 and -5 nA. The same circuit with the switch held open converges at every
  input without a single stepping warning, so the mover's path into the
  summing node is the cause. A move node that floats while both the switch and
  its park are half on is part of it.
- Any state with the switch closed holds vint at the mover's own balance point.
  With small mirrors (w=1, l=2) the systematic offset of that point reaches
  18 mV at ff and 0 C, on the window's threshold, and gives an active DC state
  with a tail of 1.9 nA. A bleed from the move node to x, a pfet park with its
  own inverter and nmos pass devices in series with the mover each gave a state
  of this kind or a failed operating point.

Open: the recovery path stays out of reset_loop. The mover's balance point
must lie well inside the window at every corner and over mismatch, and the
switch path must leave Newton a state it can reach, before it is instantiated.
