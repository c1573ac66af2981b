A1 input pair and fold nodes out of headroom
============================================

A pair of pfet_01v8 devices cannot take the 0.5 V input common mode. In the
PDK's models these devices have a long-channel threshold near -1.06 V, and at
0.27 mA each |Vgs| is 1.0 to 1.2 V at typical, so the tail node sits at 1.5 V
or more and the tail source has 0.2 V or less at 1.7 V. The pair is therefore
pfet_01v8_lvt. Its |Vgs| is 0.38 V at typical and 0.52 V at ss and 0 C, which
leaves the tail 0.68 V at 1.7 V.

The first sizing also left the fold sinks and the top PMOS mirror in triode
(Vds of 0.17 V against a vdsat of 0.19 V and 0.24 V). The pair's own output
conductance and the sinks then took about a quarter of the signal current
away from the NMOS cascodes, and the OTA reached only 16.7 MHz and 52 dB into
21 pF. The sinks and the top mirror were widened for a vdsat near 0.15 V, the
fold nodes were raised to 0.25 V by the cascode bias, and the NMOS cascodes
became wide nfet_01v8_lvt devices in weak inversion. At the same current of
about 0.7 mA the OTA then reached 24 MHz and 60 dB.
