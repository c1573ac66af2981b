# cortia

cortia is one channel of a transimpedance front end for impedance and lock-in sensing of nanodevices and electrodes, built as a hard macro in SKY130 at 1.8 V. It gives 1 MOhm of transimpedance to beyond 1 MHz, with an input current noise of 41 to 56 fA/rtHz at 10 kHz over its corners, and works from 1.7 to 1.9 V and from 0 to 70 C.

The channel has no feedback resistor. An integrator with Ci = 0.5 pF converts the input current to a voltage, and a differentiator with Rd near 25 kOhm and Cd near 20 pF converts it back, so the transimpedance is Rd Cd/Ci. A DC reset loop returns the input's DC current, up to 5 nA of either sign, through pseudo-resistors and a 24:1 current reducer, so the integrator never saturates on it. The loop's integral path takes the mean of vint from an averager with its pole near 500 Hz, through a clamp that keeps it within about 0.2 V above vref, so that neither a large tone nor a saturated integrator reaches the pseudo-resistor R1. The 5-bit Cd code trims the gain once in production.

```
                            Ci 0.5 pF
                        +------||------+
                        |              |                    Cfd
  iin --+---------------+---|-\        |                +---||---+
        |                   |  >-------+--- vint --||---+--/\/\--+
   Cs 2 pF (source)  vcmi --|+/  A1              Cd     |   Rd   |
        |                                     d4..d0    +--|-\   |
        |                                                  |  >--+--- out
        |                                           vcm ---|+/ A2
        |
        +--- 1/24 reducer <--- pseudo-resistors <--- vh <--- H(s) <--- vint, vref
```

## Blocks

| Cell | Contents | Netlist |
|---|---|---|
| integrator | A1, a folded-cascode OTA with a pfet_01v8_lvt input pair, and Ci of cap_mim_m3_1 | spice/integrator.sp, spice/a1_ota.sp |
| reset_loop | H(s) around a Miller-compensated two-stage amplifier, the biased pseudo-resistors, the averager that feeds R1 with vint's mean through R1's clamp, the back-to-back transdiodes and the 24:1 reducer | spice/reset_loop.sp, spice/h_amp.sp, spice/h_net.sp, spice/averager.sp, spice/reset_return.sp, spice/reset_bias.sp |
| differentiator | A2, a two-stage Miller op-amp with a pfet_01v8_lvt pair and a settle bypass of its tail bias filter, Rd of res_high_po, Cfd, and Cd as 15 pF plus a 5-bit bank with transmission gates | spice/differentiator.sp, spice/a2_opamp.sp, spice/cd_bank.sp |
| bias | mirrors of the 10 uA reference current and the divider taps, shared by the array's channels | spice/bias.sp |
| references | each channel's own filters of vcmi, vref and vcm from the divider taps, with their settle bypass | spice/references.sp |
| cortia_channel | the level above the four cells, included by the testbenches | spice/cortia_channel.sp |
| cortia_trim | the serial trim interface that holds the Cd codes of four channels, synthesisable SystemVerilog routed on sky130hd by the stock OpenROAD flow (Trim interface) | logic/cortia_trim.sv |

The integrator and the reset loop are drawn in Magic from the PDK's device generators, with the integrator's input pair and the reset loop's 24:1 reducer in common centroid, and both pass DRC and LVS (Integrator layout and Reset loop layout, sections Sign-off). The channel's testbenches simulate them extracted. The reset loop is drawn with its settle mode, and the bias and differentiator cells are still schematics.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| iin | input | held at vcmi, about 0.5 V | current input, DC up to 5 nA of either sign |
| out | output | DC at vcm, about vdd/2 | voltage output, load 5 pF |
| d4 .. d0 | input | vss or vdd | Cd code, d4 the MSB, 15 pF at code 0 to 24.92 pF at code 31 |
| iref | input | about 0.7 V | 10 uA reference current sunk by the bias cell |
| settle | input | vss or vdd | asserted, bypasses the filters of vcmi, vref, vcm and A2's tail bias |
| vdd, vss | supply | 1.7 to 1.9 V | one supply and ground |

## Results

Every figure below is from the whole `signoff run signoff/cortia.toml` of commit 2ed2c60 (`make signoff`), with the integrator and the reset loop extracted from their layouts and the bias and differentiator cells as schematics, and is the worst over the corners, temperatures and supplies that the row names. The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors and capacitors high) and ff (1.9 V, 70 C, low), and rows that depend on temperature run at 0 and 70 C at each corner. Every locked row is met at every corner but the recovery rows. The datasheet (doc/datasheet.rst) gives every place of every row from the same run.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| transimpedance error after trim, 27 C, 1.7 to 1.9 V (zt_trim_27c) | at most 2% | 0.08% | 0.41% | 0.64% |
| same, 0 and 70 C, 1.7 and 1.9 V (zt_trim_span) | at most 5% | 2.30% | 2.73% | 2.90% |
| same, 27 C, 8 mismatch samples (zt_trim_27c_mismatch) | at most 2% | 0.30% | | |
| same, 0 and 70 C, 8 mismatch samples (zt_trim_span_mismatch) | at most 5% | 2.49% | | |
| change of transimpedance between 0 and 5 nA (zt_dc_input) | below 1 dB | 0.005 dB | 0.006 dB | 0.005 dB |
| -3 dB bandwidth with 2 pF source (bandwidth) | at least 1 MHz | 1.62 MHz | 1.37 MHz | 1.92 MHz |
| input noise at 10 kHz, 1 nA DC (input_noise) | at most 60 fA/rtHz | 46.9 | 43.3 | 56.3 |
| phase margin of A1 (pm_integrator) | at least 45 deg | 108.7 | 114.3 | 101.9 |
| phase margin of A2, codes 0 and 31 (pm_differentiator) | at least 45 deg | 85.3 | 93.4 | 76.3 |
| phase margin of H's amplifier (pm_reset_amplifier) | at least 45 deg | 83.5 | 85.0 | 81.5 |
| phase margin of the reset loop at 0 nA (pm_reset_loop_zero) | at least 45 deg | 77.9 | 77.0 | 78.5 |
| phase margin of the reset loop at 5 nA (pm_reset_loop_5na) | at least 45 deg | 88.2 | 51.1 | 87.4 |
| transimpedance from a transient, code 16 (function_typical) | 0.95 to 1.05 MOhm | 0.984 MOhm | | |
| same, untrimmed (function) | 0.75 to 1.25 MOhm | 0.984 MOhm | 1.096 MOhm | 0.865 MOhm |
| supply current (supply_current) | at most 2.4 mA | 1.23 mA | | |
| model against transistors at 10 kHz (model_agreement) | at most 0.3 dB | 0.012 dB | 0.008 dB | 0.017 dB |
| failures of the trim logic's testbench and reset test (logic_bench) | 0 | 0 | | |
| worst slack of the routed trim logic, slow and fast (logic_slack_slow, logic_slack_fast) | at least 0 | 0.848 ns, 0.261 ns | | |
| routing and DRC violations of the trim logic (logic_violations) | 0 | 0 | | |

The model row compares the error model (model figure) with the channel's transistors in the same run. The logic rows come from Icarus and from the stock OpenROAD flow on sky130hd, which time the routed block at its own slow and fast libraries with a 5% derate, so they have no analog corner. The stretch rows are missed: the bandwidth is 1.37 MHz against 2 MHz at ss and 70 C, and the noise 56.3 against 40 fA/rtHz at ff and 70 C. pm_integrator and pm_reset_amplifier come from loops that close inside the drawn cells, so the stab testbench opens them in copies of the sub-blocks, on the schematic. The reset loop's margin at -5 nA, ss and 0 C is 51.1 deg, because the reducer's pmos side runs out of headroom there (Return path out of headroom at ss, 0 C and -5 nA). Every operating point holds vint within 4 mV of vref (rows op_*). The drawn core (`signoff run signoff/core.toml`, the same commit) passes DRC, LVS and extraction, with 35,115 um² for the integrator and 37,348 um² for the reset loop.

Four planted faults are caught in the same runs: Rd a tenth of its length by the function row, the Cd bank's MSB group with 8 cells in place of 16 (which moves the model's Cd of every code from 16 up) by the typical function row, a trim frame of nine or more edges that is applied by the logic testbench, and a cascode on the wrong fold by LVS of the drawn integrator.

The error model (Error model) takes its parameters from testbenches of the cells in each corner's run and puts the input noise at 10 kHz at 45.2, 40.9 and 56.2 fA/rtHz at tt, ss and ff against the channel's .noise of 45.3, 41.0 and 56.3 in the same runs. Its largest term is the reset path, 31 to 33 fA/rtHz, above the 22 fA/rtHz of the noise budget (Reset path above its noise budget). `make yield` on the same commit put 200 mismatch samples of the model at tt through the production trim, and every sample met both trim rows, with a worst residual of 0.56% at 27 C and 2.88% at 70 C (model figures).

The project's own rows of the same run: a 14 nA tone at 10 kHz on 5 nA of DC keeps its transimpedance within 0.12% of a 1 nA tone's at every corner (recovery_idle), and a 50 mV supply step at 5 nA moves vint by at most 39.5 mV (ff, 70 C), so it never leaves the 50 mV window (recovery_supply). The recovery path is not built. Without it, after power-up or a DC step of 5 nA vint is not back within 50 mV of vref by the end of each recovery deck, 15 ms, so the decks print 1000 ms (recovery_powerup, recovery_pos, recovery_neg, recovery_zero) and the tone after the last step reads 100% off its ac value (recovery_tone). The linear loop alone needs seconds. Three designs of the recovery path are recorded among the design failures, and these rows stand in signoff/pending.

The references reach their taps through pseudo-resistor pairs, which carry only picoamperes on a large difference, so after power-up they settle in a time of the order of a second, while vint follows vref through the reset loop. The input range at 10 kHz is 14 nA peak at tt, which swings vint by about 0.45 V, and the idle row shows it at every corner and at the crossings (Crossings of the operating ranges). `make signoff` took 15.5 minutes on 8 cores for both configurations. `bash .ci/run` on a clean clone of commit 7758461 with an empty HOME took 13.8 minutes on 8 cores: 246 tests passed, `signoff run signoff/core.toml` ended in SIGNOFF PASS and `signoff run signoff/cortia.toml` in SIGNOFF OPEN, with every figure equal to those above.

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on the design machines (`signoff help`), which this project needs and does not contain. Its configuration is signoff/cortia.toml, which includes the specification's limits in signoff/cortia.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in signoff/pending, and a run with open rows ends in SIGNOFF OPEN or SIGNOFF FAIL.

## Getting started

On a fresh machine with the design tools, two commands do all the set-up. The first simulates the whole channel at the typical corner and prints its figures, and the second runs the tests.

```
make typical
make test
```

Both create a Python environment in .venv with numpy, scipy, pytest and matplotlib from PyPI. `make layout` draws the drawn cells into build/layout, `make signoff` draws them and runs every configuration in signoff/ (cortia.toml for the specification's rows, core.toml for the drawn cells), `make blocks` runs each block's own testbenches at the typical corner, `make yield` runs the error model at the typical corner and then its trim yield, `make logic` runs the trim interface's testbenches in Icarus, `make flow` routes it through the stock OpenROAD flow (Trim interface), `make crossings` runs the crossing corners once (crossings/crossings.toml, not in CI), `make picture` renders the layout pictures in doc/, `make datasheet` runs the datasheet's testbenches at tt, ss and ff and makes the datasheet's plots and tables from them and from the latest whole run in build/signoff/cortia (not in CI), and `make pending` prints the open rows. CI runs `bash .ci/run`, which installs the system packages it needs, runs `make test` and then `make signoff`.

## Trim

The production trim measures the gain around 10 kHz at codes 8 and 24 at 27 C and 1.8 V, fits the gain against the code, and picks the code nearest 1 MOhm, clamped to 0 to 31 and flagged when clamped (trim/procedure.py). The trim testbench (bench/trim.py) runs that procedure inside one ngspice run, applies the chosen code at the run's own temperature and supply, and prints the remaining error.

The error model in model/, run by bench/model.py, takes its parameters from testbenches of the cells in one run at each corner and agrees with the channel to within 0.02 dB at 10 kHz (Error model). `make yield` runs it at tt and puts 200 mismatch samples of it through the same procedure, all of which meet both trim rows.

## Repository

| Folder | Contents |
|---|---|
| spice | the cells and their sub-blocks, one subcircuit a file |
| bench | the channel's testbenches, and in bench/blocks the blocks' own |
| trim | the production trim procedure |
| logic | the trim interface cortia_trim, its testbench and reset test, and in logic/flow its route through the stock OpenROAD flow |
| model | the error model of transimpedance and noise, with its trim yield |
| layout | the Magic scripts that draw the cells, and the script that renders their pictures |
| tests | tests of the trim procedure, the error model, the netlists, the model check, the nodeset check, the readers of the logic and flow benches and the datasheet's readers, with their inputs in tests/cases, and the planted faults in tests/faults |
| crossings | the configuration of the crossing corners |
| signoff | the sign-off configuration, the specification's limits and the pending list |
| doc | the datasheet with the scripts that make its plots and tables, the design review, the notes on design failures, the layout notes, the noise terms, the error model, the crossing results and the trim interface |
