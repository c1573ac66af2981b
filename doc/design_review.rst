Design review
=============

The plan of the channel was reviewed before any circuit was designed, by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand and with the kit's model parameters. A second review of the plan later added the cases R2-1 to R2-3, a rerun of the first channel the cases RV-1 to RV-4, a review of the corner, recovery and layout plan the cases R3-1 to R3-5, a review of the landed channel the cases R4-1 to R4-8, a review of the settle plan the cases R5-1, R5-2 and R5-4, and a review of the drawn reset loop the case R6-1. The cases R4-9 to R4-12 belong to the drawn channel and R5-3 and R5-5 to the four-channel array, and are not listed until those are built. The table keeps each finding with its failing case, its severity, the fix and the test or run that covers it. A covering test that is not built yet is marked so, and its item stands in signoff/pending.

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
     - Row pm_reset_loop_zero at 0 and 70 C at every corner (bench loop), met at every corner in the sign-off run named in the README (Results), 77.0 deg at worst (ss, 70 C), with the reset loop extracted.
   * - DR2
     - At ss, 1.7 V and 0 C, the default gmin of 1 pS across a junction on H's summing node adds about 0.9 pA, which moves vint by volts through R1 and saturates A1.
     - high
     - No junction with DC bias across it on that node, gmin = 1e-15 in the simulator options with its reason beside it. R1's n-well sits on x, the reducer's input node, which a buffer holds at vref.
     - Every bench prints vint_err_mv and vint_offset_mv, and the project's rows op_* hold vint within 50 mV of vref at every corner and temperature, in the sign-off run named in the README (Results). Before as_printed was given (RV-3) these rows were reported as not measured, and the CI run of commit e5dbf24 did not show them met.
   * - DR3
     - A DC step of a few hundred picoamperes saturates A1, and the linear loop alone takes seconds to bring it back. Every bench starts from the operating point, so no row sees it.
     - medium
     - Three analog recovery paths on the average of vint were tried and not kept (the notes on the recovery path among the design failures). Recovery now goes through the settle mode that the host raises (R4-1).
     - The recovery decks recovery_powerup, recovery_pos, recovery_neg and recovery_zero, with rows settle_ms at most 2 ms at every corner at 0 and 70 C, in CI. Places still missed stand in signoff/pending.
   * - DR4
     - A pfet_01v8 pair in A2 has no tail headroom at vcm = vdd/2 at ss, 1.7 V and 0 C. An nfet_01v8 pair would need about 2,500 um2 per device for flicker noise.
     - medium
     - A2's input pair is pfet_01v8_lvt, which keeps 0.235 V across its tail there on the differentiator's own testbench (bench/blocks/differentiator_ac.sp, schematic).
     - Rows pm_differentiator and input_noise at ss and 0 C (benches stab and noise), met there in the sign-off run named in the README (Results), 96.0 deg and 41.0 fA/rtHz.
   * - DR5
     - A read frame, or a frame one clock short or long, rewrites the code and moves the gain by up to 25%. sdo is unknown after reset.
     - medium
     - A write bit, application only after exactly the frame's sixteen clocks, read frames that change nothing, and the shift register and counter cleared on reset and on each fall of cs_n.
     - Row logic_bench (bench logic: the self-checking testbench sends short, long and read frames to every address and resets in mid-frame, and the reset test fails on any unknown output), met with 0 failures in the sign-off run named in the README (Results). The fall of cs_n starts a new frame through a frame mark that the first sclk edge reads, so that no clear races the apply at the rise of cs_n (Trim interface, section Frames). The planted fault long_frame_applies is caught by that row.
   * - DR6
     - A supply step moves vh's reference and the reducer's input node by different fractions of vdd and drives about 0.4 nA into iin at 5 nA DC input.
     - medium
     - vh's reference and the reducer's input node come from one node: H's input and the buffer that holds the reducer's input node both take vref.
     - The recovery deck recovery_supply, a 50 mV supply step at 5 nA, with its settle_ms row, met in the sign-off run named in the README (Results): vint moves by at most 39.5 mV and never leaves the 50 mV window.
   * - DR7
     - The locked limits are of kind models, so a configuration of kind analog cannot include them, and DRC, LVS and extraction of the drawn cells would be judged nowhere.
     - medium
     - signoff/core.toml of kind analog repeats the three corners and holds one row of its own for each drawn cell (integrator_flatness, reset_loop_operating_point).
     - `signoff run signoff/core.toml` in CI, with DRC, LVS and extraction of the integrator and the reset loop and a planted layout fault, in the sign-off run named in the README (Results).
   * - DR8
     - A signed error meets a lone maximum only by being negative, for example at 0 C where res_high_po is 1.3% low.
     - low
     - err_pct, zt_change_db and zt_error_db are magnitudes, and the signed values are printed under other names.
     - Rows zt_trim_span and zt_trim_27c (bench trim prints err_pct and err_signed_pct).
   * - DR9
     - k = 1/200 as a plain capacitor ratio with R1 = 100 GOhm needs C2 = 60 pF, twice the area of the signal path.
     - low
     - R1 near 1 TOhm or a capacitive T-network, and H's capacitors under 10 pF in all. R1 is two units in parallel, each about 2 TOhm at 27 C (Reset loop held off by junction leakage), C1 is 34 fF and C2 is 6.8 pF.
     - The reset loop's capacitor sizes in its netlist, and the drawn cell's area, 37,348 um², in the core sign-off run named in the README (Results).
   * - DR10
     - The temperature budget was referred to 30 C and left out the trim residual, which together reach 3.3% at 70 C.
     - low
     - The budget line is restated from 27 C with the residual.
     - Row zt_trim_span.
   * - R2-1
     - Trimmed gain and bandwidth are bound on the extracted core, but they are only run on schematics. 50 fF of wiring across Ci at ff leaves 3.7% of gain error that no code corrects.
     - high
     - The integrator and the reset loop have their layout keys in signoff/cortia.toml, so every bench that instantiates cortia_channel, the trim and ac benches among them, simulates both cells extracted.
     - Rows zt_trim_27c, zt_trim_span and bandwidth on the extracted core in the sign-off run named in the README (Results).
   * - R2-2
     - A window comparator that speeds up H acts on vint swings of 75 mV, which a 10 kHz signal of 2.4 nA peak already makes. The reset loop then injects current at the signal frequency.
     - medium
     - R1 takes the average of vint from a gm-C follower with its pole near 500 Hz, so a tone no longer reaches it (R1 rectified a large tone), and any recovery path must act on that average.
     - The idle deck, a ramped 14 nA tone at 10 kHz on 5 nA against a 1 nA tone, with the project's row recovery_idle at most 2% at every corner at 0 and 70 C, in the sign-off run named in the README (Results).
   * - R2-3
     - Every locked bench starts from the solved operating point, so a channel that latches after power-up or a 5 nA step still passes.
     - medium
     - Rows of the project's own, settle_ms at most 2 ms at every corner in CI, covering the supply ramp and the steps to +5, -5 and 0 nA (R4-1).
     - The recovery decks and their settle_ms rows in CI. Places still missed stand in signoff/pending.
   * - RV-1
     - At ss every bench stops with NaN at every node. reset_bias's xmb_na (nfet_01v8, w=0.42, l=20) falls in a BSIM4 bin whose Pclm is negative at ss only, and signoff's start-up file turns the model check off.
     - high
     - xmb_na is w=0.5. A test runs the whole channel's operating point at tt, ss and ff at 0 and 70 C with the model check on and fails on any fatal parameter.
     - tests/test_model_bins.py in `make test`, and every row's ss figure in the sign-off run named in the README (Results).
   * - RV-2
     - At ss and 0 C the references settle far from their taps and vint 545 mV from vref, which was read as references without a DC definition.
     - high
     - The state was a latch of the reset loop through R1: with vint at the rail R1 carried microamperes into H's summing node, whose junction to x then fed the buffer that sinks iin. R1's input is clamped about 0.2 V above x (Latch of the reset loop through R1). With the clamp the diode-pair filters hold vref, vcm and vcmi within 0.65, 1.8 and 0.4 mV of their taps at ss and 0 C. Replica-biased chains were tried and not kept (Reference filters and the false state at ss). After power-up the references settle in a time of the order of a second, which stays open.
     - The op_* rows at every corner and temperature, the trim mismatch rows at tt and 70 C, and the recovery deck recovery_powerup, in the sign-off run named in the README (Results).
   * - RV-3
     - vint_offset_mv near 0.01 mV against a 50 mV limit is read as a figure without its unit prefix, so the op_* rows are not measured at any corner, while this table called them met.
     - medium
     - Every bench that prints vint_offset_mv lists it in as_printed, and the line of DR2 is corrected.
     - The op_* rows in the sign-off run named in the README (Results).
   * - RV-4
     - 56 fA/rtHz at ff and 70 C against 60, with the reset path at 31 fA/rtHz against 22 budgeted.
     - medium
     - The terms are listed by block at tt, ss and ff (Input noise at 10 kHz). The largest, the reset path's nmos output device, is not cut: it carries the input current, and three changes tried on the reset path are recorded (Reset path above its noise budget). It stands in signoff/pending.
     - Rows input_noise and input_noise_stretch, and the noise_terms bench.
   * - R3-1
     - An extracted cell is flat, so nodesets inside a drawn cell name nodes that no longer exist, and ngspice drops them with a warning.
     - high
     - Nodesets only on cortia_channel's nets and its ports. Every channel bench runs bench/nodeset_check.py, which fails the run on a dropped nodeset, and the trim bench does the same check itself. A failed gmin stepping is retried in the deck with other step factors while vint is off vref, and op_retries is printed.
     - tests/test_nodeset_check.py, and every bench of the sign-off run named in the README (Results).
   * - R3-2
     - The loop and stab benches rebuild the channel from sub-blocks, so they never see the drawn cells or a recovery path inside reset_loop.
     - high
     - The loop bench opens the reset loop between the reset_loop cell's output and the integrator's input in a bench copy of cortia_channel that instantiates the four cells by name. A1's and H's loops close inside the drawn cells, so the stab bench keeps its copies of the sub-blocks on the schematic, and tests check that the copies repeat the cells.
     - Rows pm_reset_loop_zero and pm_reset_loop_5na on the extracted cells, rows pm_integrator and pm_reset_amplifier on the schematic, and tests/test_netlists.py.
   * - R3-3
     - A recovery path that releases at the edge of saturation cannot meet 10 ms after power-up at zero input, because the linear loop needs 9 to 15 ms from 0.45 V to 50 mV.
     - high
     - The settle mode replaces the recovery path (R4-1).
     - The recovery decks.
   * - R3-4
     - A tone that starts at zero phase leaves vint's mean off vref by I/(wCi), 31.8 mV for the tran bench's 1 nA.
     - medium
     - The tran bench ramps its tone over two periods and the idle and recovery decks over five, and each prints vint's mean against vref over its measuring window.
     - The tran bench (vint_mean_mv) and the idle deck in the sign-off run named in the README (Results).
   * - R3-5
     - About 61 ms of whole-channel transient at a 0.2 us bound would double CI's time.
     - medium
     - The sequence is split into five decks that start from their own operating point and run in parallel, at a 2 us bound.
     - The CI time in the README.
   * - R4-1
     - After power-up the channel was still saturated 3 s later at tt, and after a step to +5 nA vint stayed 0.85 to 0.95 V from vref for 3 s at tt, ss and ff, because H's integral path carries at most about 13 fA.
     - high
     - A settle mode that the host raises after power-up and on each rising edge of over (Start-up, settle and overload in the datasheet). In settle H's amplifier holds the summing node at its own null as a follower, a driver sets vh from vint against vref's tap, and the reference filters are bypassed. The host's rule stands in every recovery deck as an edge-triggered stand-in that reads over.
     - Rows recovery_powerup, recovery_pos, recovery_neg, recovery_zero, recovery_tone, powerup_op and powerup_tail, and the host-absent run (``make hostless``, outside CI). The places where a row is still missed stand in signoff/pending with their figures.
   * - R4-2
     - The pseudo-resistor pairs that filter vref, vcm, vcmi and A2's tail bias conduct 24 fS at ss and 0 C, so those nodes need minutes to reach their taps after power-up.
     - high
     - Each pair has a bypass switch that settle closes, a pfet_01v8_lvt with its source and n-well on the tap side, so that with settle low no junction on the filtered node has a DC voltage across it. The bias cell is split into the shared bias cell and the channel's own references cell, so that a channel's settle bypasses only its own filters.
     - The block benches bias_ref and a2_bias (bypass time constants and off leakage at tt, ss and ff), and row powerup_op.
   * - R4-3
     - The supply reached the input at 9.1 to 18.9 nA/V at 10 kHz, through A2's tail node and xm2's gate into vcm, and through A1's pair into vcmi.
     - high
     - MOS capacitors in inversion or accumulation beside the MIMs of vcm, vcmi and vref, a pfet capacitor on A2's tail bias, a wider and shorter A2 input pair, which leaves the tail 0.32 V at ss and 0 C, and a narrower tail (Supply rejection through A2's tail).
     - Row psr, at most 2 nA/V at every corner at 0 and 70 C (bench psr).
   * - R4-4
     - A2's tail mirrored an l=1 diode with l=4 devices and ran at 47 uA, not 65 uA.
     - medium
     - The tail is seven units of its own diode, and the output stage has its own diode.
     - The a2_bias block bench prints the tail current and gm1, and rows bandwidth, input_noise and pm_differentiator.
   * - R4-5
     - ib_reset came from a w=4 device beside w=20 units and ran 19 to 27% high.
     - medium
     - Every mirror output of the bias cell is built from identical w=4 l=2 units, one for ib_reset and five for each 10 uA output.
     - The bias_ref block bench prints every output current, and the loop rows.
   * - R4-6
     - A1's fold sinks sat 57 to 67 mV above their saturation voltage, where mismatch could push them into triode.
     - medium
     - A1's cascode bias diode is l=2.2 in place of 1.5, so the sinks sit 117 to 124 mV above their saturation voltage at tt, ss and ff.
     - The integrator_ac block bench prints the sinks' margin and A1's gain, and the trim rows.
   * - R4-7
     - The power-up deck read vectors that no longer existed, and no row judged it, so it never ran.
     - low
     - The deck is gone. recovery_powerup compares the end of the power-up sequence with the benches' own operating point.
     - Rows powerup_op and powerup_tail.
   * - R4-8
     - Ci's bottom plate was on iin, which put 12.6 fF from iin to the substrate.
     - medium
     - Ci's bottom plate is on vint, in the netlist, the stab bench's copy and the drawing.
     - LVS of the integrator in ``signoff run signoff/core.toml``, and the extracted bandwidth and noise rows.
   * - R5-1
     - A settle loop fast enough for 0.5 ms tracks an excitation tone, and a release at a random phase leaves vh off by millivolts, which rails A1 again.
     - high
     - The host ramps its excitation off on over's rising edge and on again after the hold-off. At release vh must carry the input's DC current within 0.25 mV, so the release puts its charge on nodes held at low impedance: H's amplifier takes vh back while the driver still holds it, and a half-size dummy takes back the charge of the switch on the summing node.
     - The recovery decks, which gate their tone with the host's envelope, and the deck recovery_tone_on, which leaves a 14 nA tone on through settle and is recorded with no row.
   * - R5-2
     - An overload flag on vint's average rises 0.6 to 1.1 ms after A1 rails, and iin collects charge meanwhile.
     - high
     - over compares iin with vcmi in a comparator of its own inside the integrator cell, with trip points about 40 mV from vcmi, and the settle loop returns the collected charge through the transdiodes. The host and the decks act on over's rising edge and hold off for 1 ms.
     - The overload block bench (trip points, delay, current), the rows overload_delay_pos and overload_delay_zero (over within 50 us of vint leaving its 0.45 V swing), which stand open, and the rows recovery_flag_pos, recovery_flag_neg, recovery_flag_zero and recovery_idle_flag.
   * - R5-4
     - A guarded switch still leaves a junction on the summing node, which leaks 0.21 to 0.27 pA at ff and 70 C.
     - medium
     - Every device on the summing node is a pfet in a well on x: R1, whose two units share their middle diffusion on sum, and the switch's inner device, whose other side is parked on x outside settle. The junctions still carry what the offset between x and sum drives through them, which R1 must pass (Reset loop held off by junction leakage).
     - The op_* rows at ff and 70 C, and the trim rows' mismatch samples at 0 and 70 C, with the settle devices in place.
   * - R6-1
     - On the drawn reset loop the buffer holding x has 34 to 41 deg at zero input, with the poles of x, gnf and gpf near its crossover.
     - medium
     - 0.5 pF across each level-shift diode.
     - Rows pm_return_buffer and pm_settle_loop_5na.
