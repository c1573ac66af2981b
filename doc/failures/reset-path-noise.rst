Reset path above its noise budget
=================================

The noise budget gives the reset path 19 fA/rtHz, and 22 fA/rtHz with H's share, at 1 nA of DC input. The noise_terms testbench finds 32.4 fA/rtHz at tt and 33.9 fA/rtHz at ff and 70 C (Input noise at 10 kHz). The input_noise row is met at every corner, 56.3 fA/rtHz at worst, so only the budget line is missed.

The reducer's nmos output device xmn_out carries the 1 nA input and the reducer's standing current. With that standing current cut to about 0.06 nA (the third change below), its drain current noise at ff and 70 C is still 22.3 fA/rtHz at iin, about 1.5 times the 2qI of the current that it carries, and its flicker noise adds 5.6 fA/rtHz. That device alone therefore reaches the 22 fA/rtHz line, whatever the rest of the path does, as long as a single device returns the input current to iin. The budget line is out of reach in this architecture with the PDK's noise model, and it stands open with its best figure.

Three changes were tried, each in the reset path's own devices.

1. An lvt reducer raised the input noise at ff and 70 C from 56.3 to 60.4 fA/rtHz (Return path out of headroom at ss, 0 C and -5 nA).
2. Reducer units of four times the area brought the input noise at ff and 70 C to 54.5 fA/rtHz on the schematic, but broke the extracted loop's margin at -5 nA (same note).
3. The class-AB followers' standing current was cut to about a quarter, with xs_top and xs_bot at l=16 in place of l=4, so that xmn_out and xmp_out carry about 0.06 nA beside the input current. With both drawn cells as schematics (`signoff sim signoff/cortia.toml noise_terms --corner tt` and `--corner ff` on commit ba54e68 with only that change, against the same runs without it) the reset path fell from 32.4 to 31.7 fA/rtHz at tt and from 33.9 to 32.3 fA/rtHz at ff and 70 C, and the input noise from 45.0 to 44.5 and from 55.7 to 54.8 fA/rtHz. The gain is small against a redraw of the reducer and a new check of the loop's margin at 5 nA, which is thinnest at ss and 0 C, so the change is not kept.
