False operating points of the reset loop
========================================

With every reference held at its tap, the whole channel still has operating
points in which A1's output sits at a rail and the output of H at the other,
while vcmi, vref and vcm are within microvolts of their taps. Newton from the
nodesets fails at some corners and inputs, gmin or source stepping then takes
over, and the path decides which state it reaches. The trim check at tt and
70 C (`signoff sim signoff/cortia.toml trim --corner tt --samples 8 --at
temp=70`, commit 88c5d36, schematic) found vint 0.79 to 0.86 V above vref in
samples 3 and 6 at 1.7 V and 6 and 8 at 1.9 V, while sample 2 held 24.9 and
23.5 mV. The dcin testbench of the same commit found the state at -5 nA at tt
and ff at 70 C, with vint at 1.697 V, vh at 0.065 V and sum at 1.57 V, and at
+5 nA at ff and 0 C with vint 151 mV low. The noise testbench at ff and 0 C and
the stab testbench at tt and 0 C reached it too, although each converged on the
bias cell that came before, so which state ngspice reaches moves with any change
of the netlist. The
earlier false points of sample 2 at tt and 70 C and of the noise testbench at ss
and 70 C have the same signature, and both moved when only the bias cell
changed, so they are this latch rather than a fault of the references.

At ss and 0 C with no input, the reset loop's own testbench (reset_op) fails
Newton with ideal references and currents, converges at 5 C and fails again at
15 C. The summing node of H and the nanoampere lines of reset_bias sit behind
TOhm, and the transient operating point that ngspice then runs ends with vint
about 0.56 V from vref.

The latch needs the recovery path of the reset loop, which acts on the average
of vint and holds until vint is within about 30 mV of vref. Until it exists, the
power-up testbench (`signoff sim signoff/cortia.toml powerup --corner tt,ss,ff`,
commit 88c5d36, schematic) shows what a dead start reaches. 4 ms after the
supply ramp vint is 193 mV (tt), 260 mV (ss) and 388 mV (ff) below vref and still
moving, not at the rail of the latch, so the dead start alone does not show the
latch. A step of input current from a saturated integrator was not tried.
