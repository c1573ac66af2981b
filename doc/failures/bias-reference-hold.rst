Reference filters and the false state at ss
===========================================

vcmi, vref and vcm reach their divider taps through pairs of diode-connected pfet_01v8_lvt pseudo-resistors. At ss and 0 C the ac testbench (`signoff sim signoff/cortia.toml ac --corner ss`, commit 77a2f8e, schematic) showed vref at 0.04 V, vcmi at 0.27 V and vcm at 0.18 V against taps of 0.85 V and 0.47 V, which was read as references without a DC definition.

The references were then hung from their taps through chains of w=2 l=4 pfet_01v8_lvt units with their wells on the tap and a translinear gate driver, which held them at 3 to 90 pS (commit 88c5d36). The false state did not go, and the channel then found a state at ff and 0 C in which the driver carried no current and all three references sat near 0.22 V. The chain also settled slowly after power-up (vcm 324 mV below its tap 4 ms after the supply ramp at tt), because the noise limit of 5 nV/rtHz at 10 kHz on vcm's 2.45 pF needs C/g above about 0.1 s. The chains are not kept.

The state at ss was the latch of the reset loop (Latch of the reset loop through R1). With R1's input clamped, the pair filters hold every reference at its tap: at ss and 0 C vref is 0.65 mV, vcm 1.8 mV and vcmi 0.4 mV below their taps, and at ss and 70 C all three are within 5 uV (ac testbench at ss, commit 8f65d93, schematic). The pairs' middle nodes and wells sit on the reference or the tap, so no junction on a reference has DC bias across it in that state.

A pair conducts only the off-current of its reverse device on a large difference, so after power-up the references rise at picoamperes into their capacitors and settle in a time of the order of a second. vint follows vref through the reset loop while they settle. Fast settling of the references after power-up stays open.
