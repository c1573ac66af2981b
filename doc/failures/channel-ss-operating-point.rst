No operating point of the whole channel at ss
=============================================

At the ss corner (1.7 V, res and cap high) ngspice found no operating point of the whole channel, at 0 C or at 70 C, while each block converged at ss on its own testbench. Two faults lay behind it.

The nanoampere sink of reset_bias (xmb_na, nfet_01v8 at w=0.42 and l=20) sits in a BSIM4 bin whose Pclm is negative at ss only. signoff's ngspice start-up file sets ng_nomodcheck, so the parameter check that names the device was off and Newton met NaN at every node. At w=0.5 the device leaves that bin. The model check test (tests/test_model_bins.py) now runs the whole channel's operating point at tt, ss and ff, at 0 and 70 C, with the check on, and fails on any fatal parameter.

With that mended, the channel at ss and 0 C settled with vint 545 mV from vref and the references far from their taps (ac testbench, commit 77a2f8e, schematic). That state was the latch of the reset loop through R1 (Latch of the reset loop through R1), and it has gone with R1's clamp.
