Switch leakage read from an operating point
===========================================

The settle switches were first checked by comparing each reference with a copy of its filter without the switch in one operating point of the bias_ref bench. At ff and 70 C the two agreed within 0.05 uV and at tt within 14 uV, but at ss and 0 C they differed by up to 1.9 mV, and the copy without a switch was itself 0.5 to 2 mV off its tap. The nodes are held by about 25 fS, and Newton stops once a step is below reltol times the node voltage, about 0.9 mV. Tighter tolerances made the gmin and source stepping fail, and the transient operating point then left the references near 0 V. A 1000 s transient from the taps still drifted by microvolts per second at its end.

The bench now holds copies of the switches, off, with the reference side fixed at the tap and at 1 mV either side, and reads their drain and junction currents from the device. These are set by the terminal voltages alone, so they do not depend on the tolerance of the floating nodes. The operating point comparison is still printed for tt and ff.
