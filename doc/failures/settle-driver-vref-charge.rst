Settle driver's gate charge on vref
===================================

The settle driver first compared vint and vh with vref itself. In recovery_pos at tt and 70 C (schematic) vref jumped by 39 mV at the release, 4 us after the bypass of its filter had opened, when the driver's pairs turned off and the charge of their gates on vref (about 100 fF of gate) landed on the 0.45 pF of vref's filter. vint followed vref's jump and went 80 mV below it, and vref took milliseconds to come back through its pseudo-resistor pair.

The driver now takes vref's tap (tapm, a new port of reset_loop), which is the divider node that the bypass connects vref to in settle. Its charge then lands on a node of about 90 kOhm that settles within microseconds. vref's own bypass switch still put 1.6 to 2.0 mV on vref at its release, so vref got an nfet capacitor in inversion (w=5 l=8, ten of them) beside its MIM, and the step is now 0.2 to 0.5 mV (recovery_pos at tt, ss and ff, 0 and 70 C, schematic).
