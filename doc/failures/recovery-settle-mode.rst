Recovery through the settle mode
================================

Design
------

The fourth recovery path acts only while the digital input settle is high. h_amp's output (ho) is separated from vh, C2's far plate, by a transmission gate (S_b) that is closed outside settle. In settle a T-switch (S_f) closes from ho to the summing node, so h_amp is a unity follower and holds sum at its own null, and a driver (spice/settle_driver.sp) sets vh from vint against vref's tap through a differential difference amplifier, with a gain of 3.2 above its zero and its open-loop gain at DC. The settle loop is then A1's integrator with a proportional-integral vh. At the fall of settle, S_f opens, S_b closes a few gate delays later while the driver still holds vh, so that h_amp takes vh over without disturbing sum, and the driver lets go about 4 us after that (spice/settle_control.sp). The reference filters are bypassed in the references cell and in A2 at the same time, and vavg is tied to vint.

Against the three earlier attempts:

- Every switch gate is driven from settle through static logic, so every gate sits at a rail in the operating point and no node is left half on.
- Outside settle every inner node of the driver is parked on vdd, its tail gate on vss and the middle of S_f on x, and its high-pass node is held on the tap by pfets in triode, so no node is held by leakage alone.
- The only device on sum is S_f's inner pfet (w=0.42 l=0.15), in a well on x, whose other side is parked on x outside settle. A half-size dummy beside it was tried to take back its release charge, but Magic gave the dummy's diffusion the junction area of the whole summing node, which moved vint by 15 mV at tt, 70 C and 5 nA in the extracted loop bench, so it was removed.
- Nothing copies a current into sum. The integral state is set by the charge on C2 while h_amp holds sum at its null, so no mover has to balance a damper.

What was changed on the way is kept in Settle driver referred to x, Settle driver's gate charge on vref, Proportional offset of the settle driver and Settle loop disturbed during power-up at ss.

Status
------

On the schematic, with the driver as kept, the step decks settle within 0.09 to 0.15 ms of the step at every corner and temperature, and vint ends the 6 ms deck within 25 mV of vref except at ff and 70 C after the step to +5 nA and at ss and 0 C after the step to -5 nA, where vint drifts after the release to 54 to 57 mV from vref. The release leaves vh off by a few tenths of a millivolt there, which the proportional path k·G turns into that offset, and R1 removes it only in seconds. The power-up sequence does not settle within the host's 0.5 ms at ss and at ff and 0 C. The figures of the whole run are in the README (Results) and the open places in signoff/pending.
