# cortia

cortia is one channel of a transimpedance front end for impedance and lock-in sensing of nanodevices and electrodes, built as a hard macro in SKY130 at 1.8 V. It gives 1 MOhm of transimpedance to beyond 1 MHz, with an input current noise of about 50 fA/rtHz at 10 kHz, and works from 1.7 to 1.9 V and from 0 to 70 C.

The channel has no feedback resistor. An integrator with Ci = 0.5 pF converts the input current to a voltage, and a differentiator with Rd near 25 kOhm and Cd near 20 pF converts it back, so the transimpedance is Rd Cd/Ci. A DC reset loop returns the input's DC current, up to 5 nA of either sign, through pseudo-resistors and a 24:1 current reducer, so the integrator never saturates on it. The 5-bit Cd code trims the gain once in production.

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
| reset_loop | H(s) around a Miller-compensated two-stage amplifier, the biased pseudo-resistors, the averager that feeds R1 with vint's mean, the back-to-back transdiodes and the 24:1 reducer | spice/reset_loop.sp, spice/h_amp.sp, spice/h_net.sp, spice/averager.sp, spice/reset_return.sp, spice/reset_bias.sp |
| differentiator | A2, a two-stage Miller op-amp with a pfet_01v8_lvt pair, Rd of res_high_po, Cfd, and Cd as 15 pF plus a 5-bit bank with transmission gates | spice/differentiator.sp, spice/a2_opamp.sp, spice/cd_bank.sp |
| bias | mirrors of the 10 uA reference current and the filtered references vcmi, vref and vcm | spice/bias.sp |
| cortia_channel | the level above the four cells, included by the testbenches | spice/cortia_channel.sp |

The integrator and the reset loop are drawn in Magic from the PDK's device generators, with the integrator's input pair and the reset loop's 24:1 reducer in common centroid, and both pass DRC and LVS (Integrator layout and Reset loop layout, sections Sign-off). The channel's testbenches simulate them extracted. The reset loop is drawn without its recovery path, and the bias and differentiator cells are still schematics.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| iin | input | held at vcmi, about 0.5 V | current input, DC up to 5 nA of either sign |
| out | output | DC at vcm, about vdd/2 | voltage output, load 5 pF |
| d4 .. d0 | input | vss or vdd | Cd code, d4 the MSB, 15 pF at code 0 to 24.92 pF at code 31 |
| iref | input | about 0.7 V | 10 uA reference current sunk by the bias cell |
| vdd, vss | supply | 1.7 to 1.9 V | one supply and ground |

## Results

Every figure below is from the schematic, from the whole `signoff run signoff/cortia.toml` that `bash .ci/run` made on a clean clone of commit e5dbf24, and is the worst over the corners and temperatures that the row names. The ss corner (1.7 V, res and cap high) gives no figure yet, because ngspice finds no operating point of the whole channel there, so the ss column is empty and every row stands in signoff/pending. The blocks converge at ss on their own testbenches.

| Row | Limit | tt (0 and 70 C) | ff (1.9 V, 0 and 70 C) | ss |
|---|---|---|---|---|
| transimpedance at 10 kHz after trim, 27 C (zt_trim_27c) | at most 2% | 0.44% (code 16) | 0.61% (code 27) | no figure |
| same, 0 and 70 C (zt_trim_span) | at most 5% | 1.89% | 2.88% | no figure |
| same, 27 C, 8 mismatch samples (zt_trim_27c_mismatch) | at most 2% | 0.64% | | |
| same, 0 and 70 C, 8 mismatch samples (zt_trim_span_mismatch) | at most 5% | 2.2%, and sample 2 fails at 70 C (false operating point) | | |
| change of transimpedance between 0 and 5 nA (zt_dc_input) | below 1 dB | 0.005 dB | 0.003 dB | no figure |
| -3 dB bandwidth with 2 pF source (bandwidth) | at least 1 MHz | 1.66 MHz | 1.97 MHz | no figure |
| input noise at 10 kHz, 1 nA DC (input_noise) | at most 60 fA/rtHz | 45.9 | 55.0 | no figure |
| phase margin of A1 (pm_integrator) | at least 45 deg | 108.7 | 101.9 | no figure |
| phase margin of A2, codes 0 and 31 (pm_differentiator) | at least 45 deg | 85.4 | 76.3 | no figure |
| phase margin of H's amplifier (pm_reset_amplifier) | at least 45 deg | 83.3 | 81.3 | no figure |
| phase margin of the reset loop at 0 nA (pm_reset_loop_zero) | at least 45 deg | 76.3 | 77.2 | no figure |
| phase margin of the reset loop at 5 nA (pm_reset_loop_5na) | at least 45 deg | 88.2 | 88.0 | no figure |
| transimpedance from a transient, code 16 (function_typical) | 0.95 to 1.05 MOhm | 0.995 MOhm | | |
| same, untrimmed (function) | 0.75 to 1.25 MOhm | 0.995 MOhm | 0.876 MOhm | no figure |
| supply current (supply_current) | at most 2.4 mA | 1.23 mA | | |

The untrimmed transimpedance at code 16 and 27 C is 0.996 MOhm at tt and 0.857 MOhm at ff, where res_high_po is 14% low, and the trim brings both within 0.6%. The model, the trim logic and its flow are not built yet, so rows model_agreement and logic_* have no figure. The whole sign-off run took 12.6 minutes on 8 cores, and `bash .ci/run` on a clean clone took 15.4 minutes.

## Sign-off

The project is signed off by `signoff`, the sign-off command installed on the design machines (`signoff help`), which this project needs and does not contain. Its configuration is signoff/cortia.toml, which includes the specification's limits in signoff/cortia.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. Every row that is not met yet, and every part of the specification that is not built yet, is listed with its reason in signoff/pending, and a run with open rows ends in SIGNOFF OPEN or SIGNOFF FAIL.

## Getting started

On a fresh machine with the design tools, two commands do all the set-up. The first simulates the whole channel at the typical corner and prints its figures, and the second runs the tests.

```
make typical
make test
```

Both create a Python environment in .venv with numpy, scipy, pytest and matplotlib from PyPI. `make layout` draws the drawn cells into build/layout, `make signoff` draws them and runs the whole sign-off, `make blocks` runs each block's own testbenches at the typical corner, and `make pending` prints the open rows. CI runs `bash .ci/run`, which installs the system packages it needs, runs `make test` and then `make signoff`.

## Trim

The production trim measures the gain around 10 kHz at codes 8 and 24 at 27 C and 1.8 V, fits the gain against the code, and picks the code nearest 1 MOhm, clamped to 0 to 31 and flagged when clamped (trim/procedure.py). The trim testbench (bench/trim.py) runs that procedure inside one ngspice run, applies the chosen code at the run's own temperature and supply, and prints the remaining error.

## Repository

| Folder | Contents |
|---|---|
| spice | the cells and their sub-blocks, one subcircuit a file |
| bench | the channel's testbenches, and in bench/blocks the blocks' own |
| trim | the production trim procedure |
| layout | the Magic scripts that draw the cells, and the script that renders their pictures |
| tests | tests of the trim procedure and of the netlists, with their inputs in tests/cases, and the planted faults in tests/faults |
| signoff | the sign-off configuration, the specification's limits and the pending list |
| doc | the design review, the notes on design failures and the layout notes |
