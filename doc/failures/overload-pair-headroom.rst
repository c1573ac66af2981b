Overload flag starved by a railed integrator
============================================

The first overload comparator sensed iin against vcmi with a pfet_01v8 pair whose tail sat about 0.98 V above its gates at tt and 0 C. In recovery_pos at tt and 0 C (schematic, settle path not yet built) the flag rose 113 us after the step and then fell again, although vint stayed 0.9 V below vref to the end of the run. A railed A1 had pushed iin to 1.91 V, above vdd, and had dragged vcmi from 0.5 to 0.93 V through its own input pair, so the comparator's tail needed 1.91 V and its current source had no headroom left. The pair is now pfet_01v8_lvt, and the overload testbench holds a case with vcmi at 0.95 V and iin at vdd + 0.1 V, where the flag must be set (over_far_v, 1.7 to 1.9 V at every corner).

A tail of four units against trip levels of three gave thresholds of 65 to 89 mV, because the pair was in moderate inversion with its n-well on vdd. With the well on the tail and trip levels of two units against a tail of three, the thresholds are 39 to 56 mV at every corner and temperature (overload testbench, schematic).
