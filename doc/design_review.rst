Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and with the kit's model parameters. A second review of the plan later added the cases R2-1 to R2-3. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. A covering test that is not built yet is marked so, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - At 70 C with no DC input, an unbiased pseudo-resistor that sets the zero of H conducts 20 to 60 times more than at 27 C, while the biased G0 falls 13%. The zero passes the crossover and the margin falls to 9 to 15 degrees.
     - high
     - The zero of H and G0 come from pseudo-resistors biased from one current, so their ratio is fixed by device sizes. R1 is a pfet whose gate comes from a chain of units fed from the same nanoampere line as the transdiodes, and its conductance moves 4.5 times from 0 to 70 C on the reset loop's own testbench at tt (schematic).
     - Row pm_reset_loop_zero at 0 and 70 C at every corner (bench loop). It is met at tt and ff in the CI run of commit e5dbf24 (schematic) and has no figure at ss yet.
   * - DR2
     - At ss, 1.7 V and 0 C, the default gmin of 1 pS across a junction on H's summing node adds about 0.9 pA, which moves vint by volts through R1 and saturates A1.
     - high
     - No junction with DC bias across it on that node, gmin = 1e-15 in the simulator options with its reason beside it. R1's n-well sits on x, the reducer's input node, which a buffer holds at vref.
     - Every bench prints vint_err_mv, and the project's rows op_* hold vint within 50 mV of vref at every corner. They are met at tt and ff in the CI run of commit e5dbf24 (schematic).
   * - DR3
     - A DC step of a few hundred picoamperes saturates A1, and the linear loop alone takes seconds to bring it back. Every bench starts from the operating point, so no row sees it.
     - medium
     - A recovery path with a target of 10 ms.
     - Not built yet. The recovery bench and its row stand in signoff/pending.
   * - DR4
     - A pfet_01v8 pair in A2 has no tail headroom at vcm = vdd/2 at ss, 1.7 V and 0 C. An nfet_01v8 pair would need about 2,500 um2 per device for flicker noise.
     - medium
     - A2's input pair is pfet_01v8_lvt, which keeps 0.235 V across its tail there on the differentiator's own testbench (bench/blocks/differentiator_ac.sp, schematic).
     - Rows pm_differentiator and input_noise at ss and 0 C (benches stab and noise), which have no figure at ss yet.
   * - DR5
     - A read frame, or a frame one clock short or long, rewrites the code and moves the gain by up to 25%. sdo is unknown after reset.
     - medium
     - A write bit, application only after exactly eight clocks, read frames that change nothing, and the shift register and counter cleared on reset and on each fall of cs_n.
     - Not built yet. The trim logic, its bench and its reset test stand in signoff/pending.
   * - DR6
     - A supply step moves vh's reference and the reducer's input node by different fractions of vdd and drives about 0.4 nA into iin at 5 nA DC input.
     - medium
     - vh's reference and the reducer's input node come from one node: H's input and the buffer that holds the reducer's input node both take vref.
     - The supply step of the recovery bench, not built yet (signoff/pending).
   * - DR7
     - The locked limits are of kind models, so a configuration of kind analog cannot include them, and DRC, LVS and extraction of the drawn cells would be judged nowhere.
     - medium
     - signoff/core.toml of kind analog repeats the three corners and holds rows of its own for the drawn cells.
     - Not built yet, because no cell is drawn. It stands in signoff/pending.
   * - DR8
     - A signed error meets a lone maximum only by being negative, for example at 0 C where res_high_po is 1.3% low.
     - low
     - err_pct, zt_change_db and zt_error_db are magnitudes, and the signed values are printed under other names.
     - Rows zt_trim_span and zt_trim_27c (bench trim prints err_pct and err_signed_pct).
   * - DR9
     - k = 1/200 as a plain capacitor ratio with R1 = 100 GOhm needs C2 = 60 pF, twice the area of the signal path.
     - low
     - R1 near 1 TOhm or a capacitive T-network, and H's capacitors under 10 pF in all. R1 is about 2 TOhm at 27 C, C1 is 34 fF and C2 is 6.8 pF.
     - The reset loop's capacitor sizes in its netlist. The area of the drawn cell is not built yet.
   * - DR10
     - The temperature budget was referred to 30 C and left out the trim residual, which together reach 3.3% at 70 C.
     - low
     - The budget line is restated from 27 C with the residual.
     - Row zt_trim_span.
   * - R2-1
     - Trimmed gain and bandwidth are bound on the extracted core, but they are only run on schematics. 50 fF of wiring across Ci at ff leaves 3.7% of gain error that no code corrects.
     - high
     - The drawn core's configuration of kind analog runs the trim and bandwidth benches on the whole channel with both drawn cells extracted, at the locked limits, corners, temperatures and supplies.
     - Not built yet, because no cell is drawn. It stands in signoff/pending.
   * - R2-2
     - A window comparator that speeds up H acts on vint swings of 75 mV, which a 10 kHz signal of 2.4 nA peak already makes. The reset loop then injects current at the signal frequency.
     - medium
     - Recovery must act on the average of vint, or only after a saturation longer than a signal half cycle, and the channel must stay idle and keep its gain at 14 nA peak, 10 kHz.
     - Not built yet. The rule is part of the recovery path's description, and the transient check stands in signoff/pending.
   * - R2-3
     - Every locked bench starts from the solved operating point, so a channel that latches after power-up or a 5 nA step still passes.
     - medium
     - A row of the project's own, recovery.settle_ms at most 10 ms at every corner in CI, covering the supply ramp and both 5 nA steps.
     - Not built yet. It stands in signoff/pending.
