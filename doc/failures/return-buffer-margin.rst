Return buffer ringing on the drawn reset loop
=============================================

The buffer in reset_return holds x, the input node of the 24:1 reducer, at vref. It is a feedback amplifier of its own: the pair xa_in1 and xa_in2 with its mirror load and Cb on vb, driving x through the class-AB followers xf_n and xf_p, whose gates sit one diode above and below vb on gnf and gpf, with x back on the gate of xa_in2. The stab testbench opens that loop at the gate of xa_in2 inside the reset_loop cell of its run and measures it by double injection at 0, +5 and -5 nA, with the whole channel at code 16 around it.

On the extracted reset loop of commit de1c916 the margin at zero input was 39.0 and 35.9 deg at tt (0 and 70 C), 41.0 and 37.1 deg at ss and 37.3 and 34.5 deg at ff, at crossovers of 155 to 265 kHz (`signoff sim signoff/cortia.toml stab --corner tt,ss,ff`). At +5 and -5 nA it was 58 to 78 deg. A loop with 35 deg of margin rings after a step, with a damping ratio near 0.3, but does not oscillate.

At zero input the followers and the diodes xd_n and xd_p each carry only the 5.8 nA of the diode stack, so the poles of x, gnf and gpf all fall near the buffer's crossover. x is also a long trunk and the well of R1, of the 16 diode units of R1's gate and of the settle switch on sum (257 fF in the extraction), and gnf and gpf are trunks too. The schematic, which has neither wire nor well capacitance, gave about 62 deg. At 5 nA one follower carries 120 nA and its poles move well above the crossover.

Four repairs were simulated on the extracted netlists of the stab and settle_loop testbenches, with the change written into the extracted reset loop:

- Cb of 3 pF, drawn as four units and extracted, in a commit that was not kept. The buffer reached 55.96 to 61.35 deg at every corner, but the settle loop's margin at 5 nA fell to 39.9 to 43.1 deg (row pm_settle_loop_5na, 51.1 deg at worst in the clean-clone run of commit 7e7fec4). The settle loop crosses over at 65 to 118 kHz at 5 nA, and the transdiodes' current reaches the reducer only as fast as the buffer holds x, so a slower buffer puts a lag there.
- A capacitor from vb to x, 0.5 to 2 pF, with Cb at 1 pF. The buffer reached 86 to 99 deg, but the settle loop's margin at +5 nA fell to 20 to 39 deg, because the current that this capacitor carries into x bypasses the followers and is not mirrored.
- Two, three and four units in the stack's current sources, with Cb at 1 pF. The buffer reached only 42, 46 and 49 deg at tt and 70 C, and the extra standing current reaches iin through the reducer and adds to the reset path's noise (Reset path above its noise budget).
- A capacitor across each level-shift diode, from gnf and from gpf to vb, 0.5 to 2 pF. The buffer reached 53.2 to 55.5 deg at 0.5 pF and 54.2 to 56.7 deg at 1 and 2 pF, and the settle loop's margin at 5 nA was 51.0 to 54.6 deg at 0.5 pF. The diodes' current is constant, so the bypasses only hold the level shift at ac, and x is still fed only through the followers' channels.

The last is kept: xcl_n and xcl_p of 0.5 pF each, drawn in Cb's row, with Cb left at 1 pF. On the extracted cell the buffer's margin at zero input is 52.2 to 55.1 deg over tt, ss and ff at 0 and 70 C, at crossovers of 142 to 240 kHz, and 79.1 to 83.3 deg at the worse of +5 and -5 nA. The settle loop's margin is 61.3 to 73.8 deg at zero input and 51.0 to 55.3 deg at 5 nA, and the input noise is 38.3 to 44.2 fA/rtHz, as before (stab, settle_loop and noise testbenches at tt, ss and ff, commit 2499233). The reset loop's area grew from 46,525 to 47,007 um². Mismatch samples were run by hand on the buffer deck at 70 C with the header that signoff writes for a sample: seeds 1 to 3 at tt read 55.7, 48.4 and 52.4 deg, and at ff seed 2 read 47.8 deg, while seeds 1, 3 and 4 found no operating point at some input under the one solver that those runs had.

At ss, 0 C and -5 nA the buffer still has no loop gain above 1 (its peak is 0.009). There the reducer's pmos diodes need about 0.89 V, which leaves xf_n no drain-source voltage, so vb runs to the rail and x sits about 36 mV below vref (Return path out of headroom at ss, 0 C and -5 nA). No repair here changes that, and the row of the margin at 5 nA stands in signoff/pending for it.
