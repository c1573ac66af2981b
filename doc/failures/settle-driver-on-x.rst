Settle driver referred to x
===========================

The settle driver first compared vint and vh with x, the buffered copy of vref
that the reducer's input holds. In the block bench of the reset loop in settle
(bench/blocks/settle_block.sp, tt, 27 C, schematic, run as a plain ngspice deck
from signoff's tt header) the loop did not settle but relaxed with a period of
about 40 us. vh swung between 0.07 and 1.5 V, x between 0.29 and 1.09 V, and
the summing node followed vh, because h's follower could not source the
driver's current. In recovery_pos at tt and 27 C the same driver, with a 12 uA
input tail and a 4 uA feedback tail, pulled vh to 0.03 V and x to 0.3 V, and
vint ended at the upper rail.

x is held only through the class-AB followers of the reducer, whose gates are
charged by 5.8 nA, so above a few kilohertz x moves with the transdiodes'
current. A rise of vh pushes current into x, x rises, and a driver that reads
x sees vint fall against it and raises vh again. With the driver's gain of
about 4 this second loop had a gain well above one.

The driver now takes vref for both of its pairs, so the transdiodes' current
reaches it only through vint. Its input tail is 4 uA (two units of the 2 uA
diode) and its feedback tail 2 uA, so a slew drives at most a few microamperes
into the return path. With that change recovery_pos at tt and 27 C (0.8 ms
debug run of the same deck) settled within 25 us of the rise of settle, with
vint 32 mV from vref and vh 100 mV above x.

The gate capacitance of the driver's vref pair, switched at each edge of
settle, then put charge on the filtered vref, so the driver now takes vref's
tap (Settle driver's gate charge on vref).
