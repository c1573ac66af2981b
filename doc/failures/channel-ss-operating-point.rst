No operating point of the whole channel at ss
=============================================

At the ss corner (1.7 V, res and cap high) ngspice finds no operating point of the whole channel, at 0 C or at 70 C. Newton from the nodesets, dynamic and true gmin stepping and source stepping all fail, and the transient operating point then stops on a time step that is too small with every node at NaN. A transient from zero with uic runs without NaN, so the NaN comes from a bias point that the DC iterations visit. Each block converges at ss on its own testbench, and the channel converges at ss when the bias cell's outputs are replaced by ideal sources or when the differentiator is replaced by a capacitor. A start from the channel's own solved operating point does not help.

The testbenches start from generated nodesets (bench/make_nodeset.py), fitted over the corners and the +-5 nA inputs, which are enough at tt and ff. At ss the cause is not found yet, and every row there stands in signoff/pending with this reason.

A related false state was seen in the CI run of commit e5dbf24 (schematic), at tt and 70 C in one mismatch sample of the trim testbench and at ss and 70 C in the noise testbench. Gmin stepping completes, but vint sits 0.8 to 0.95 V away from vref with the reset loop at a rail. The op_* rows and vint_err_mv catch it, and it stands in signoff/pending as well.
