References without a DC definition
==================================

vcmi, vref and vcm first reached their divider taps through pairs of
diode-connected pfet_01v8_lvt pseudo-resistors. At zero bias such a pair
conducts only the off-current of a device at Vsg = 0, which is well under a
picoampere at ss and 0 C, and one pair's middle node carried the drain junction
of the other device with its well on the reference. At ss and 0 C Newton failed,
the transient operating point never settled the filters, and the ac bench
(`signoff sim signoff/cortia.toml ac --corner ss`, commit 77a2f8e, schematic)
showed vref at 0.04 V, vcmi at 0.27 V and vcm at 0.18 V against taps of
0.85 V and 0.47 V, with vint 545 mV from vref.

A kit resistor cannot replace the pair. Above its pole a filter of conductance g
and capacitance C leaves sqrt(4kTg)/(2 pi f C) on the node, so vcm at 5 nV/rtHz
with its 2.45 pF needs g below about 30 pS, which is tens of GOhm. A buffered
tap that is quiet enough needs about 90 uA in each input device, more than the
bias budget.

Each reference now hangs from its tap through a chain of w=2 l=4
pfet_01v8_lvt units with every well on the tap, so no junction on a reference
has DC bias across it. A translinear driver (ref_driver) sets the chain's gate
from the lower of tap and reference, through two followers on one source node,
three diodes and a second follower, so a chain unit carries about
i_d^3 / (i_f1 i_f2) with i_f near 17 nA and i_d near 0.75 nA from the nanoampere
lines. The chain has eight units for vcm, four for vcmi and one for vref.

.. list-table:: Bias cell alone (bench bias_ref, schematic)
   :header-rows: 1

   * - Reference
     - Conductance, ss 0 C to ff 70 C
     - Noise at 10 kHz, worst
     - Offset from tap, worst
   * - vcm
     - 3.1 to 15.1 pS
     - 3.6 nV/rtHz (ff 1.9 V 70 C)
     - 0.6 uV
   * - vcmi
     - 4.8 to 20.7 pS
     - 6.5 nV/rtHz (ff 1.7 V 70 C)
     - 0.3 uV
   * - vref
     - 25 to 90 pS
     - 19.5 nV/rtHz (ff 1.9 V 70 C)
     - 0.06 uV

The figures come from `signoff sim signoff/cortia.toml bias_ref --corner
tt,ss,ff --at temp=0,70` and `--corner ss,ff --at vdd=1.7,1.9` on the bias cell
of commit 88c5d36, which draws 46 to 49 uA with the 10 uA reference. The only
leakage left on a reference in the models is that of zero-biased junctions, so the offsets are microvolts against a
conductance that carries 0.03 to 0.9 pA per 10 mV. The cell was also run in plain
ngspice without ng_nomodcheck at ss 1.7 V 0 C, tt, ff 1.9 V 70 C and ff 1.7 V
70 C, where no parameter check is fatal.

The low conductance gives a time constant C/g of 0.2 to 0.8 s, which the noise
limit sets, because sqrt(4kTg)/(2 pi f C) below 5 nV/rtHz at 10 kHz means C/g
above about 0.1 s whatever the circuit. After a dead start the chain conducts
exponentially on a large difference, and no reference is caught in a state away
from its tap, but the power-up testbench of this change (bench powerup, commit
88c5d36, schematic) left vcm 324 mV, vcmi 190 mV and vref 91 mV below their taps
4 ms after the supply ramp at tt, still closing. A power-on timer that ties each
reference to its tap through an lvt switch for about 0.3 ms brought vref and vcmi
to within 0.1 mV of their taps at ss and ff in the same testbench (schematic,
not kept), but the amplifiers' own start-up then pushed vcm 200 to 270 mV off through the 3 pF gate capacitance of
A2's input device, and the channel's operating point was reached in the false state
of the reset loop at more corners, so the timer is not kept. Fast settling of the
references after power-up stays open.
