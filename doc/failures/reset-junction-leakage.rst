Reset loop held off by junction leakage
=======================================

The trim bench at tt, 70 C and 1.9 V found mismatch samples 3, 4 and 7 with vint at the lower rail and iin at vdd, and a trim error of 99.997% (`signoff sim signoff/cortia.toml trim --corner tt --samples 8 --at temp=70 --at vdd=1.9`, commit b9764c4, integrator and reset loop extracted, KLU solver). ngspice's gmin stepping converged there, so the state is a solution of the channel's equations, not a transient fallback. The samples that reached vref sat up to 45 mV from it, against 4 mV before the settle mode.

In sample 3, H was balanced with sum 2.3 mV below vref, x was 2.4 mV above it, and R1 carried 25.6 fA out of sum with its input terminal at the rail. The same 25.5 fA came into sum from x through two reverse-biased junctions: R1's drain (18.4 fA) and the source of the settle switch S_f (7.1 fA). A pfet junction of this kit leaks mostly along its trench edge: a w=2 drain with 2.58 um of trench edge gave 19.8 fA at 5 mV and 70 C, one with only its gate edge 1.2 fA (a single device, tt, 70 C, gmin 1e-18). At 70 C the junctions on sum conduct about 6 pS, several times R1 itself, so an offset between x (the reducer's buffer) and sum (H's input) drives a current that R1 must carry. R1's current saturates at about ut/R1 toward the lower rail, about 26 fA here, so beyond about 4.3 mV of offset in that direction there is no operating point with vint in range, and the reset loop runs vint to the rail. Both offsets are mismatch of a few millivolts: across the tt samples at 70 C, x - vref spread from -7.1 to 1.0 mV and sum - vref from -6.7 to 4.6 mV (ac bench, schematic).

Two repairs were weighed. Referring H to x instead of vref leaves only H's own offset, but that spread from -4.6 to 6.6 mV alone, and the change made ngspice's operating point fail at the nominal point. R1 is now two chain units in parallel, drawn as one device of two fingers with sum on the shared middle diffusion. That doubles what R1 can carry toward the lower rail, and the middle diffusion has 0.58 um of trench edge where the end diffusion had 2.58, so the same offset drives about half the current through twice the capacity. The summing node's own rule (no junction with a dc bias across it) is still met only to the offset between x and sum.
