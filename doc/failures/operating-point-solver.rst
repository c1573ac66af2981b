Operating points lost to the solver
===================================

With the settle mode in place, the clean-clone run of commit ff64238 lost the channel's operating point at ff and 27 C and 1.9 V and at ff and 70 C in the trim testbench, and at ff and 70 C in the ac, dcin and loop testbenches: Newton, gmin stepping and source stepping all failed, ngspice's transient fallback of 10 us left vint at a rail, and the deck's retries with gmin step factors 3 and 6 ended the same way. Part of the trim testbench's failures at tt and 70 C were a true state of the channel (Reset loop held off by junction leakage); the rest were the solver's.

What was tried, each on the same failing runs (ac testbench at tt, 70 C and 1.9 V, nominal and eight mismatch samples, schematic, and the ac testbench at ff and 70 C with the integrator and reset loop extracted):

- The KLU solver in place of Sparse found the extracted ff, 70 C point directly, but not every sample: each solver found 7 of the 9 tt points, and not the same seven. ngspice also runs no noise analysis with KLU ("Noise simulation is not (yet) supported with 'option KLU'"), so it cannot be the solver of every testbench.
- `option klu`, `option sparse` or `option nodedamping` given in the control section between two operating points changed nothing: the failing points failed again. Only the .option line read with the netlist chose the solver and the damping.
- Windows around vref, vcm, vcmi, vint and the summing node, behavioural currents that carry nothing inside them, solved 3 and 4 of the 9 points, against 7 without them.
- A dc sweep that relaxed conductances from the slow nodes to their taps from 1 uS to 1e-21 S over 51 points failed at most points and fell back on a full operating point at each, about 15 minutes a run, and still ended with vint at a rail.
- Node damping on the .option line found the nominal point of a trial netlist (H referred to x, tt and 70 C) that neither plain solver found, and lost four of its mismatch samples.

The channel's testbenches are therefore run by bench/channel_run.py, and the trim and model testbenches do the same in their own scripts: a run whose operating points are no solution of the channel (vint more than 50 mV from vref after the deck's own retries) is repeated with the header's .option line changed, first to the other solver and then with node damping. The runs are kept in run_N.log, and solver_runs (op_solver_runs in the trim testbench) prints how many were needed. A deck with a noise analysis keeps the Sparse solver and varies only the damping. The recovery testbenches, whose transients take minutes, are repeated once at most. The op rows still hold every operating point that a figure rests on to 50 mV.

An ac analysis solves its own operating point, and after a retried op it starts from another state than the op did. In the trim testbench at ss, 0 C and 1.7 V (clean-clone run of commit 2557396), the op before the check held vint 0.4 mV from vref, and the ac that followed gave 7.9 kOhm in place of 1 MOhm; mismatch sample 8 at tt read 20 to 25% the same way. The trim testbench now keeps each ac analysis's own operating point (option keepopinfo) and holds that one to the same limits, with vcm at its tap and out at vcm as well; a run that fails them is repeated with the other solver, and both places then read 0.84% and 2.29% (`signoff sim signoff/cortia.toml trim --corner ss --samples 0 --at temp=0 --at vdd=1.7`, and sample 8 at tt, 70 C and 1.9 V run by hand with the same header). The other testbenches still check the op that precedes their analysis.

With the level-shift bypasses of the return buffer drawn (Return buffer ringing on the drawn reset loop), the loop testbench and the stab testbench's buffer deck found no zero-input point at ff and 70 C in any of their four runs: vref ended 0.46 V below its tap after ngspice's transient fallback. The DC equations are those of the drawn cell without the bypasses, and the same netlist without them failed the same way, so the cause is the path of the solver, not the capacitors. Gmin stepping with a finer step found the point: a factor of 1.5 in the loop testbench, where 1.2, 2, 10 and 20 failed, and 1.2 in the buffer deck, where 1.3, 1.7 and 2.5 failed (first operating point of each deck at ff and 70 C, run by hand with the corner's header). Every channel deck, and the trim and model testbenches, therefore retry with factors 1.5 and then 1.2 after 3 and 6. The retries run only where the coarser ones left the point unsolved.
