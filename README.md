# cortia

cortia is one channel of a transimpedance front end for impedance and lock-in sensing of nanodevices and electrodes, built as a hard macro in SKY130 at 1.8 V. It gives 1 MOhm of transimpedance to beyond 1 MHz, with an input current noise of 38 to 44 fA/rtHz at 10 kHz over its corners and temperatures (clean-clone run of commit 988f6a3, extracted core, rest schematic; Results), and works from 1.7 to 1.9 V and from 0 to 70 C.

The channel has no feedback resistor. An integrator with Ci = 0.5 pF converts the input current to a voltage, and a differentiator with Rd near 25 kOhm and Cd near 20 pF converts it back, so the transimpedance is Rd Cd/Ci. A DC reset loop returns the input's DC current, up to 5 nA of either sign, through pseudo-resistors and a 24:1 current reducer, so the integrator never saturates on it. The loop's integral path takes the mean of vint from an averager with its pole near 500 Hz, through a clamp that keeps it within about 0.2 V above vref, so that neither a large tone nor a saturated integrator reaches the pseudo-resistor R1. The 5-bit Cd code trims the gain once in production.

The linear loop is far too slow to bring the channel out of saturation, so start-up and recovery go through a settle mode that the host raises on the settle input: after power-up, and for 0.5 ms on each rising edge of the overload flag over. In settle H's amplifier holds its summing node as a follower, a driver sets vh from vint directly, and the filters of the references are bypassed, and H keeps vh when settle falls.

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
| integrator | A1, a folded-cascode OTA with a pfet_01v8_lvt input pair, Ci of cap_mim_m3_1 with its bottom plate on vint, and the overload comparator on iin against vcmi | spice/integrator.sp, spice/a1_ota.sp, spice/overload.sp |
| reset_loop | H(s) around a Miller-compensated two-stage amplifier, the biased pseudo-resistors, the averager that feeds R1 with vint's mean through R1's clamp, the back-to-back transdiodes and the 24:1 reducer, and the settle mode: its control logic, the switches between H's output, vh and the summing node, and the driver of vh | spice/reset_loop.sp, spice/h_amp.sp, spice/h_net.sp, spice/averager.sp, spice/reset_return.sp, spice/reset_bias.sp, spice/settle_control.sp, spice/settle_switch.sp, spice/settle_driver.sp |
| differentiator | A2, a two-stage Miller op-amp with a pfet_01v8_lvt pair and a settle bypass of its tail bias filter, Rd of res_high_po, Cfd, and Cd as 15 pF plus a 5-bit bank with transmission gates | spice/differentiator.sp, spice/a2_opamp.sp, spice/cd_bank.sp |
| bias | mirrors of the 10 uA reference current and the divider taps, shared by the array's channels | spice/bias.sp |
| references | each channel's own filters of vcmi, vref and vcm from the divider taps, with their settle bypass | spice/references.sp |
| cortia_channel | the level above the four cells, included by the testbenches | spice/cortia_channel.sp |
| cortia_trim | the serial trim interface that holds the Cd codes and settle bits of four channels and reads back their overload flags, synthesisable SystemVerilog routed on sky130hd by the stock OpenROAD flow (Trim interface) | logic/cortia_trim.sv |

The integrator and the reset loop are drawn in Magic from the PDK's device generators, with the integrator's input pair and the reset loop's 24:1 reducer in common centroid, and both pass DRC and LVS with the overload comparator and the settle mode drawn (Integrator layout and Reset loop layout). The channel's testbenches simulate them extracted, and the bias, references and differentiator cells are still schematics.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| iin | input | held at vcmi, about 0.5 V | current input, DC up to 5 nA of either sign |
| out | output | DC at vcm, about vdd/2 | voltage output, load 5 pF |
| d4 .. d0 | input | vss or vdd | Cd code, d4 the MSB, 15 pF at code 0 to 24.92 pF at code 31 |
| iref | input | about 0.7 V | 10 uA reference current sunk by the bias cell |
| settle | input | vss or vdd | high: settle mode, set by the host after power-up and for 0.5 ms after each rise of over (Start-up and recovery) |
| over | output | vss or vdd | high while A1 has left its range, with iin away from vcmi (datasheet, Start-up and recovery, for its trip points and the corner where it does not rise) |
| vdd, vss | supply | 1.7 to 1.9 V | one supply and ground |

## Results

The figures below are from `bash .ci/run` on a clean clone of commit 988f6a3 with an empty HOME, 8 cores, in 69.4 minutes. Its `make signoff` ran `signoff run signoff/core.toml` and then `signoff run signoff/cortia.toml` with the integrator and the reset loop extracted from their layouts and the bias, references and differentiator cells as schematics. The stab testbench builds the channel for the loops of A1, A2 and H from its own schematic copies of their sub-blocks, so those three margins are schematic figures, while it opens the return buffer inside the run's extracted reset loop. The run ended in SIGNOFF OPEN: every row that is not in signoff/pending was met, and every row that was missed stands there with its reason. The later commits change only documents and the pending list. Each figure is the worst over the corners, temperatures and supplies that the row names. The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors and capacitors high) and ff (1.9 V, 70 C, low), and rows that depend on temperature run at 0 and 70 C at each corner.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| transimpedance error after trim, 27 C (zt_trim_27c) | at most 2% | 0.09% | 0.46% | 0.70% |
| transimpedance error after trim, 0 and 70 C (zt_trim_span) | at most 5% | 2.39% | 2.78% | 1.87%, no value at 70 C and 1.9 V |
| the same over 8 mismatch samples at tt (zt_trim_27c_mismatch, zt_trim_span_mismatch) | 2% and 5% | 0.39% and 2.54% | | |
| change of transimpedance between 0 and 5 nA (zt_dc_input) | below 1 dB | 0.007 dB | 0.008 dB | 0.007 dB |
| -3 dB bandwidth with 2 pF source (bandwidth) | at least 1 MHz | 1.67 MHz | 1.39 MHz | 2.02 MHz |
| input noise at 10 kHz, 1 nA DC (input_noise) | at most 60 fA/rtHz | 41.5 | 39.9 | 44.2 |
| phase margin of A1 (pm_integrator), schematic | at least 45 deg | 102.8 | 107.2 | 98.7 |
| phase margin of A2, codes 0 and 31 (pm_differentiator), schematic | at least 45 deg | 58.4 | 76.1 | 66.6 |
| phase margin of H's amplifier (pm_reset_amplifier), schematic | at least 45 deg | 81.0 | 80.5 | 79.0 |
| phase margin of the return buffer at 0 nA (pm_return_buffer) | at least 45 deg | 53.1 | 53.8 | 52.2 |
| the same at +5 and -5 nA (pm_return_buffer_5na, own) | at least 45 deg | 80.9 | 82.7, none at 0 C | 79.1 |
| phase margin of the reset loop at 0 nA (pm_reset_loop_zero) | at least 45 deg | 67.4 | 66.6 | 68.1 |
| phase margin of the reset loop at 5 nA (pm_reset_loop_5na) | at least 45 deg | 86.4 | 84.4 | 85.8 |
| transimpedance from a transient, code 16 (function) | 0.75 to 1.25 MOhm | 0.985 MOhm | 1.097 MOhm | 0.866 MOhm |
| supply current (supply_current) | at most 2.4 mA | 1.27 mA | | |
| supply rejection at 10 kHz, input-referred (psr, own) | at most 2 nA/V | 1.62 | 1.81 | 1.65 |
| settle loop margin at 0 and 5 nA (pm_settle_loop_zero, _5na, own) | at least 45 deg | 66.1 and 51.0 | 70.8 and 54.0 | 61.3 and 52.1 |

At ff, 70 C and 1.9 V the trim testbench had not finished after signoff's 30 minutes: in its first three runs the check ac analysis at code 16 solved an operating point with a reference or the differentiator off its levels, and the fourth run, with KLU and node damping, was cut off (Operating points lost to the solver). The model testbench gave no parameters at ss, where its open-loop bench of A1 has no operating point at 0 C and 1.9 V, and at ff its channel deck's operating points were no solution after 17 retries. At ss and 0 C at -5 nA the return buffer's loop gain never reaches 1, so it has no margin there (Return path out of headroom at ss, 0 C and -5 nA). These stand in signoff/pending. A2's margin at code 31 reads 58.4 deg at tt and 70 C at a crossover of 0.39 MHz, against 85.6 deg at 0 C at 57 MHz, and the cause of the low crossover was not found.

The repair of this round is a pair of 0.5 pF MIM bypasses across the return buffer's level-shift diodes, drawn beside Cb in the reset loop, which lifts the buffer's margin at zero input on the drawn reset loop from 34.5 to 41.0 deg on commit de1c916 to 52.2 to 55.1 deg at every corner and temperature in this run (Return buffer ringing on the drawn reset loop); the channel testbenches retry gmin stepping with factors 1.5 and 1.2 as well (Operating points lost to the solver). After a DC step the settle mode brings vint back within 50 mV of vref in 0.14 to 0.16 ms after the step from -5 nA to 0 at every corner and temperature, in 0.14 to 0.15 ms after the step to +5 nA at every place but ff and 70 C, and in 0.11 to 0.24 ms after the step to -5 nA at every place but tt and ss at 0 C. The places that are still open stand in signoff/pending: the power-up sequence, which ends with vint at a rail at tt and ss at 0 C (901 and 848 mV from vref), 88 mV from vref at ss and 70 C, and, at tt and ff at 70 C and at ff and 0 C, with vref, vcm and vcmi 0.46 to 0.95 V from their operating point; the drift after the release at tt and 0 C (52.1 mV) and the slow return at ss and 0 C (4.81 ms) after the step to -5 nA; recovery_pos at ff and 70 C, where no solver found the operating point before the step; and over's delay, 64.6 to 74.8 us against 50. The drawn core (`signoff run signoff/core.toml`, same run) passes DRC, LVS, extraction and its planted fault, with 35,115 um² for the integrator and 47,007 um² for the reset loop.

Five planted faults stand in the configurations, and the run above caught each: Rd a tenth of its length (function row), the Cd bank's MSB group with 8 cells in place of 16 (function_typical), a trim frame of seventeen or more edges that is applied (logic_bench), a cascode on the wrong fold (LVS of the drawn integrator) and the vcm bypass switch driven by settle in place of its inverse (input_noise, 64.0 fA/rtHz at ff and 70 C on a copy).

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on the design machines (`signoff help`), which this project needs and does not contain. Its configuration is signoff/cortia.toml, which includes the specification's limits in signoff/cortia.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in signoff/pending, and a run with open rows ends in SIGNOFF OPEN or SIGNOFF FAIL.

## Getting started

On a fresh machine with the design tools, two commands do all the set-up. The first simulates the whole channel at the typical corner and prints its figures, and the second runs the tests.

```
make typical
make test
```

Both create a Python environment in .venv with numpy, scipy, pytest and matplotlib from PyPI. `make layout` draws the drawn cells into build/layout, `make signoff` draws them and runs every configuration in signoff/ (cortia.toml for the specification's rows, core.toml for the drawn cells), `make blocks` runs each block's own testbenches at the typical corner, `make yield` runs the error model at the typical corner and then its trim yield, `make logic` runs the trim interface's testbenches in Icarus, `make flow` routes it through the stock OpenROAD flow (Trim interface), `make crossings` runs the crossing corners once (crossings/crossings.toml, not in CI), `make hostless` runs the channel for 200 s after a +5 nA step with settle never raised, at tt, ss and ff (hostless/hostless.toml, not in CI), `make picture` renders the layout pictures in doc/, `make datasheet` runs the datasheet's testbenches at tt, ss and ff and makes the datasheet's plots and tables from them and from the latest whole run in build/signoff/cortia (not in CI), and `make pending` prints the open rows. CI runs `bash .ci/run`, which installs the system packages it needs, runs `make test` and then `make signoff`.

## Trim

The production trim measures the gain around 10 kHz at codes 8 and 24 at 27 C and 1.8 V, fits the gain against the code, and picks the code nearest 1 MOhm, clamped to 0 to 31 and flagged when clamped (trim/procedure.py). The trim testbench (bench/trim.py) runs that procedure inside one ngspice run, applies the chosen code at the run's own temperature and supply, and prints the remaining error.

The error model in model/, run by bench/model.py, takes its parameters from testbenches of the cells in one run at each corner. It agreed with the channel to within 0.02 dB at 10 kHz at tt, ss and ff in the runs of commit 1e593ec (Error model); the latest whole run gave no valid figure at ss and ff (pending list). `make yield` runs it at tt and puts 200 mismatch samples of it through the same procedure, all of which meet both trim rows.

## Repository

| Folder | Contents |
|---|---|
| spice | the cells and their sub-blocks, one subcircuit a file |
| bench | the channel's testbenches, and in bench/blocks the blocks' own |
| trim | the production trim procedure |
| logic | the trim interface cortia_trim, its testbench and reset test, and in logic/flow its route through the stock OpenROAD flow |
| model | the error model of transimpedance and noise, with its trim yield |
| layout | the Magic scripts that draw the cells, and the script that renders their pictures |
| tests | tests of the trim procedure, the error model, the netlists, the model check, the nodeset check, the channel testbenches' runner, the readers of the logic and flow benches and the datasheet's readers, with their inputs in tests/cases, and the planted faults in tests/faults |
| crossings | the configuration of the crossing corners |
| hostless | the configuration of the run without the host |
| signoff | the sign-off configuration, the specification's limits and the pending list |
| doc | the datasheet with the scripts that make its plots and tables, the design review, the notes on design failures, the layout notes, the noise terms, the error model, the crossing results and the trim interface |
