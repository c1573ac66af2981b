Release kicked by the fade outrunning the mirrors
=================================================

In recovery_pos at tt and 27 C (schematic, recovery path inside reset_loop,
with its nodes saved), vint settled in 0.44 ms, but the release cycled with a
period of 3 ms to the end of the run. During the last decade of the fade vint
rose from 4 to 19 mV with the mover still switched in, and after the release
it drifted on to 28 mV, where vavg tripped the window again.

The cause is the speed of the damper's mirrors. As the tail fades into the
tens of picoamperes, the gate nodes of w=2 l=4 mirrors (about 0.4 pF each)
settle with time constants near a millisecond, and the vint side, which has
one mirror, follows the fade faster than the x side, which has two. The mover
then carries a transient offset of several picoamperes that it cannot null.
The same run with the hold discharged four times slower released cleanly with
vint at 8.6 mV at its peak, which showed that the offset is dynamic.

The mirrors are now w=1 l=2, a quarter of the gate area, and the hold
capacitor is 3.4 pF. The same run at 27 C then released once at 3.3 ms and
stayed within 9 mV of vref to the end of its 15 ms. The recovery_pos deck at tt
settled in 0.21 ms at 0 C and 0.36 ms at 70 C, released once, and ended 10.5
and -2.4 mV from vref.
