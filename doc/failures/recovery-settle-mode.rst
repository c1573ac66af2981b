Recovery through the settle mode, first cut
===========================================

Design
------

The fourth recovery path acts only while the digital input settle is high.
h_amp's output (ho) is separated from vh, C2's far plate, by a transmission
gate (S_b) that is closed outside settle. In settle a T-switch (S_f) closes
from ho to the summing node, so h_amp is a unity follower and holds sum at its
own null, and a driver (spice/settle_driver.sp) sets
vh = vref - ks·(vint - vref) with ks near 4 through a differential difference
amplifier. The settle loop is then A1's integrator with a proportional vh. At
the fall of settle, S_f opens, S_b closes a few gate delays later, and the
driver lets go about 4 us after that (spice/settle_control.sp).

Against the three earlier attempts:

- Every switch gate is driven from settle through static logic, so every gate
  sits at a rail in the operating point and no node is left half on.
- Outside settle every inner node of the driver is parked on vdd, the driver's
  tail gate on vss and the middle of S_f on x, so no node is held by leakage
  alone.
- The only device on sum is S_f's inner pfet (w=0.42 l=0.15), in a well on x,
  whose other side is parked on x outside settle.
- Nothing copies a current into sum. The integral state is set by the charge
  on C2 while h_amp holds sum at its null, so no mover has to balance a damper.

Status
------

Settle low, the rows run at tt (schematic) stay as before: noise, dcin, loop
and stab. recovery_idle missed at tt and 70 C (92.9%, vint at the rail in the
transient) in a run made while the driver still took x, and has not been run
again. With the driver on vref, the settle loop's margin at tt and 27 C is 80.9 deg
at zero input and 53.7 deg at +5 nA (58.5 at -5 nA), with vint 32.9 mV from
vref at +5 nA (``signoff sim signoff/cortia.toml settle_loop --corner tt
--schematic``). The block bench at tt and 27 C (settle_block, plain ngspice
from signoff's tt header) gives a driver delay of 4.1 us, ks of 3.2, a release
charge of -0.55 fC on sum and vint 40 mV below vref 100 us after release. The
step decks and the other corners are not yet run on the committed netlist.
