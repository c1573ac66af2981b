Proportional offset of the settle driver
========================================

With the driver proportional (vh = tapm - ks·(vint - tapm), ks of 3.2), vint sat 31 to 44 mV from vref in settle at +5 nA over the corners, because vh must stand 93 to 122 mV from x to carry the input. After release vint starts from that offset, and the channel's own loop removes it only through R1, in seconds. At ss and 70 C vint ended the 6 ms run 44 mV off (recovery_pos, schematic), too close to the 50 mV window.

Three changes were tried:

- ks doubled, with the input tail at eight units and the feedback pair twice as strong: vint sat 22 mV off, but the settle loop's margin at +5 nA fell to 23 deg at ss and 31 deg at tt (settle_loop bench, schematic), because the loop's crossover at 5 nA rose to 170 to 230 kHz. Not kept.
- An integrating transconductor of one nanoampere unit into 1 pF, whose node set the feedback pair's reference, with that node parked on the tap outside settle: vint settled within 1 mV of vref in settle, but the channel's operating point failed at tt and 70 C, ss and 0 C and ff and 70 C (dcin bench, vint_offset_mv 1000 after the retries). Not kept.
- The feedback pair reads vh through a high pass, a 2 pF MIM from vh and four pfets of w=0.6 l=20 in triode to the tap, so that the driver works at its open-loop gain at DC while ks stays 3.2 above the loop's zero. The pfets hold the node on the tap at DC in both modes, so no node is parked or floating. vint sat 5.5 to 8.7 mV from vref in settle, with a margin of 53.5 to 56.5 deg at 5 nA and 75 to 79 deg at zero input at tt, ss and ff (settle_loop bench, schematic). Kept. The pfets' wells are on the tap, because with their wells on vdd the channel's operating point failed at ff and 70 C. The pfets were first w=0.42, which lands in a BSIM4 bin with a fatal parameter at ss (the model-bin test), so they are w=0.6. With the reset loop extracted the margin at 5 nA then fell to 41 deg at ss, because the drawn node fb carries its own capacitance beside the 2 pF, so the feedback pair was doubled to w=2, which lowers ks and brings the margin back to 51 to 54 deg at 5 nA and 61 to 74 deg at zero input at tt, ss and ff, 0 and 70 C (settle_loop bench, extracted reset loop).
