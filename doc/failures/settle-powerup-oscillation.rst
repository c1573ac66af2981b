Settle loop disturbed during power-up at ss
===========================================

After a supply ramp of 100 us with settle held until 0.5 ms after the ramp (recovery_powerup, ss and 0 C, schematic), the settle loop did not settle. x swung by up to 140 mV about vref with a period of about 160 us, vh followed it, and h_amp's follower let sum move by up to 37 mV. At the release vh stood 100 mV below x, vint went to the lower rail 0.1 ms later and stayed there. over rose during the hold-off and stayed high, so the host's edge-triggered rule never pulsed settle again.

The same deck with settle held until 1 ms after the ramp settled: the swing died out by 0.7 ms, and vint was within 50 mV of vref from 0.62 ms after the ramp and ended 15 mV off (one run, ss and 0 C, schematic). The swing involves x, whose buffer and class-AB followers run on nanoamperes and are still starting when the driver first pushes microamperes through the transdiodes. The host's rule of 0.5 ms is kept in the deck, so recovery_powerup stays open at ss and at ff and 0 C, and the cure (a stronger x buffer in settle, or a longer hold after power-up) is not yet made.
