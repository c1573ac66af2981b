Recovery path, third attempt
============================

The recovery path of spice/recovery.sp senses vavg against x in a window
comparator, charges a hold node while vavg is outside the window, and lets hold
fade in the tail of a damper pair on vint. The damper returns the pair's
imbalance to iin, and the mover switches a copy of it into H's summing node so
that vh takes over what the damper carries. With R1's input now clamped (Latch
of the reset loop through R1) and every testbench retrying a failed gmin
stepping, the path was instantiated in reset_loop again as
``xrec vint iin vavg sum x pt nt vdd vss recovery``, and reduced step by step to
find what still breaks the operating point.

It was not kept. No variant held the channel's operating point at every
corner. The damper alone does not recover a 5 nA step, because nothing carries
its current over to vh, and a boost of H's integral path that does (variant F)
recovers it at tt and 70 C but is slow at zero input.

Variants
--------

Each variant replaces spice/recovery.sp in a copy of this branch and leaves the
rest of the channel as it is. The device count leaves out the hold capacitor.

======= ============================================================ ===========
Variant Change against spice/recovery.sp                             Devices
======= ============================================================ ===========
A       none                                                         24
B       mover, switch and park removed, so only the damper acts      20
        (the idle inverter is left in, driving nothing)
C       B with the gate of xpair_fade on vdd, so the tail never      20
        fades (a diagnostic, because the damper then loads the
        integrator at every operating point)
D       B with the fade moved from the tail to the loads: xpair_fade 19
        and the idle inverter removed, xpair_tail's source on vss,
        and two pfets (w=1 l=2, gate on hold, source on vdd) in
        parallel with xpair_diode_a and xpair_diode_b, which take
        the pair's current when hold is low
E       damper removed, mover and switch kept                        22
F       D with a boost of H's integral path, described below         26
======= ============================================================ ===========

Operating point
---------------

Every figure below is from the schematic of every cell, run as
``signoff sim signoff/cortia.toml dcin --corner CORNER --schematic`` with the
variant in place. The dcin testbench gives vint - vref at 0, +5 and -5 nA,
the number of gmin retries, and the largest change of the transimpedance at
10 kHz, which exposes an operating point that vint alone does not. The corner
column gives the temperature in degrees Celsius after the corner's name.

======= ====== =============================== ======= =================
Variant Corner vint - vref at 0, +5, -5 nA     Retries zt_change_db
======= ====== =============================== ======= =================
A       tt 0   620, 12, 1751 mV                4       50.5
A       tt 70  1225, 543, 1456 mV              6       100.4
A       ss 0   534, 18, 1658 mV                4       47.8
A       ss 70  770, 689, 5 mV                  4       12.0
A       ff 0   649, -4.2, 1804 mV              4       50.8
A       ff 70  1495, -268, 1496 mV             6       28.7
B       tt     within 3.3 mV at 0 and 70 C     0       0.005
B       ss 0   -0.3, -0.4, -0.2 mV             2       4.5
B       ss 70  within 3.1 mV                   0       0.003
B       ff 0   -0.9, -4.2, -0.9 mV             0       24.6
B       ff 70  within 3.9 mV                   0       0.002
C       all    within 3.7 mV at 0 and 70 C     0       0.34 (ss 0)
D       tt     within 3.3 mV at 0 and 70 C     0       0.005
D       ss 0   -0.3, 18, -0.2 mV               0       23.0
D       ss 70  within 3.1 mV                   0       0.003
D       ff 0   within 1.0 mV                   0       0.001
D       ff 70  632, -3.9, 0.2 mV               2       0.084
E       tt 0   621, 11, 1751 mV                4       77.4
E       tt 70  1225, 1323, 1456 mV             6       121.0
E       ss 0   535, 18, 1661 mV                4       67.3
E       ss 70  772, 1186, -448 mV              6       118.4
E       ff 0   650, -4.5, 1823 mV              4       50.7
E       ff 70  1495, 1438, 1495 mV             6       34.0
======= ====== =============================== ======= =================

The loop testbench at tt with A in place (``signoff sim signoff/cortia.toml
loop --corner tt --schematic``) found the same points at 0 C, 620, 12 and
1751 mV after 4 retries, and gave no phase margin figure.

Where B and D show a large transimpedance change with vint near vref, the run
log shows that gmin and source stepping failed and ngspice fell back to its
transient operating point. In D at ss and 0 C (+5 nA) that point left vref at
39 mV and x at 75 mV, so vint read 18 mV against a collapsed reference. With
the tail held on (C), every operating point converged without a retry. The
nodes of the pair that float when the tail is off are therefore enough to
defeat Newton at one or two of the six corner and temperature pairs, and the
mover's switch into the summing node (A, E) defeats it at every corner.

Recovery
--------

B and D hold the operating point at tt at both temperatures, and the recovery
testbenches were run on D, whose pair keeps its tail current when idle
(schematic,
``signoff sim signoff/cortia.toml BENCH --corner tt --schematic``).

================= ====== ========= ============ =============
Testbench         Temp   settle_ms error_end_mv error_peak_mv
================= ====== ========= ============ =============
recovery_pos      0 C    not met   -54.8        828
recovery_pos      70 C   not met   -73.7        822
recovery_powerup  0 C    0.06      -16.8        681
recovery_powerup  70 C   14.3      3.0          742
recovery_zero     0 C    11.0      -49.7        819
recovery_zero     70 C   not met   -64.2        822
================= ====== ========= ============ =============

After the step to +5 nA the damper holds vint where its imbalance carries the
whole input, about 55 to 75 mV from vref, and only R1 can move vh, so vint is
still outside 50 mV at the end of the 15 ms run. After the step from -5 nA to 0
the damper carries the current that vh has not yet given back, with the same
result, and the 1 nA tone that follows reads 56% (0 C) and 41% (70 C) below the
ac analysis, because the engaged damper loads the integrator. This is the stall
that the mover was added against.

Leakage on the summing node
---------------------------

A mover whose drains sit on the summing node without a switch would avoid the
switch's floating node. A w=1 l=20 nfet with its drain and source at 0.95 V
over a grounded body leaks 0.27 pA, and a w=1 l=2 pfet in a well on vdd leaks
0.21 pA (schematic of the device alone, ff models at 70 C, its gate and both
diffusions at 0.95 V). R1 turns such a current into tens of millivolts of vint, so every device on the summing node
must keep its junctions in a well on x, which needs the switch.

Boost of the integral path
--------------------------

A conductance from vint into the summing node carries the damper's current
over to vh without an offset of its own, because it passes no current when
vint equals the summing node. The channel then has exactly one DC state, with
vint held at vref by H's integral path whatever the damper carries. The
conductance must fade with the damper, because with a loop conductance G and a
damper conductance gd it may not exceed (gd + k·G)²·C2/(1.5·G·Ci) without
losing the reset loop's phase margin.

Variant F is D with such a boost, seven devices more (26 in all) and the
clamp level as a new port of the path.

================ ============================================================
Device           Connection
================ ============================================================
xboost_copy_a    pfet w=1 l=2, gate pair_a, drain bsum
xboost_copy_b    pfet w=1 l=2, gate pair_b, drain bsum
xboost_diode     nfet w=1 l=2, diode on bsum
xboost_sink      nfet w=1 l=2, gate bsum, drain bgate
xboost_replica   pfet w=2 l=2, diode on bgate, source and well on x
xboost_lim       nfet w=2 l=2, drain vint, gate clamp, source blim
xboost           pfet w=1 l=20, gate bgate, between blim and sum, well on x
================ ============================================================

The replica sets bgate one gate-source voltage below x at the damper's current,
so the boost passes about a twentieth of it, and xboost_lim keeps its vint side
below x + 0.2 V, where its junction in the well on x cannot conduct.

================ ====== ============================================= =========
Testbench        Corner Result                                        Retries
================ ====== ============================================= =========
dcin             tt 0   620, 12, -0.05 mV, zt_change_db 50.6          2
dcin             tt 70  within 0.75 mV, zt_change_db 0.022            2
dcin             ss 0   -0.09, 18, 1658 mV, zt_change_db 23.0         3
dcin             ss 70  within 1.3 mV, zt_change_db 0.018             0
dcin             ff 0   within 0.17 mV, zt_change_db 0.002            2
dcin             ff 70  within 0.66 mV, zt_change_db 0.022            0
recovery_pos     tt 0   no operating point (vref collapsed)           2
recovery_pos     tt 70  settled in 0.82 ms, ended -0.9 mV             0
recovery_zero    tt 0   settled in 10.7 ms, ended 1.1 mV, tone -41%   0
recovery_zero    tt 70  not settled, ended 120 mV                     2
recovery_powerup tt 0   settled in 14.9 ms, ended -0.3 mV             none
recovery_powerup tt 70  settled in 14.1 ms, ended 31.7 mV             none
================ ====== ============================================= =========

These runs are from the schematic, each made as ``signoff sim
signoff/cortia.toml BENCH --corner CORNER --schematic`` with F in place. The
boost carries a 5 nA step over to vh within a millisecond, which the damper
alone (D) does not do. At zero input it is slow, because the transfer
time is C2·gd/(g·G) with the boost's conductance g, about 3 ms at G0, and vint
hovers at the window's edge meanwhile. F also fails the operating point at tt
and ss at 0 C, and it is not idle at the operating point, because bgate is held
only by leakage and settled 0.37 V below x at tt and 70 C, where the boost's
7.3 pS outweighs R1's 1.3 pS and moves the reset loop's zero.

Testbench check
---------------

The operating-point check of the channel testbenches compares vint with vref
only, so the collapsed reference in D at ss and 0 C passed it. The recovery and
idle testbenches now also retry while vref is more than 50 mV from vdd/2, and
print vint_offset_mv as 1000 if it stays there.

Open
----

The recovery path stays out of reset_loop. Its idle state must leave no node
that only leakage defines (bgate and bsum in F, the pair's tail in B), the
transfer of the damper's current to vh must reach the summing node without a
switch that Newton can leave half on, and the boost must be faster at zero
input. Every channel testbench also needs a check of vref, as the recovery and
idle testbenches now have.
