Supply rejection through A2's tail
==================================

The psr bench (`signoff sim signoff/cortia.toml psr --corner tt`, schematic) puts 1 V of ac on vdd and refers out at 10 kHz to the input through the transimpedance of the same run. With the settle switches in place and A2's bias as before it read 10.3 nA/V at tt and 0 C, 18.6 nA/V at ss and 0 C and 10.8 nA/V at ff and 0 C, against 2 nA/V. vcm moved 9 to 21 mV/V and out followed it one to one, while vcmi moved 9 to 12 mV/V.

vcm is coupled to A2's tail node through the 3 pF gate of xm2, and the tail node moves because the tail current does. pquiet follows vdd only through a capacitive divider, the gates of the tail and output devices and xcf against their gate-drain capacitance, and at 10 kHz it lagged vdd by 8 mV/V at tt and 20 mV/V at ss and 0 C. At ss and 0 C the tail has only 0.23 V across it, so its gate-drain capacitance and its output conductance (8.1 uS, a2_bias bench at ss) are those of a device near triode.

The tail was made a true mirror of seven w=60 l=4 units of its diode, and the output device was given its own unfiltered l=1 diode, so that its gate-drain capacitance no longer loads pquiet. The tail then runs at 69 uA and gm1 is 0.56 mS at tt, but psr rose to 11.9 nA/V at tt and 0 C and 27.9 nA/V at ss and 0 C, because the tail's gm rose with its current. Units of w=120 gave 12.2 and 23.7 nA/V and are not kept.

vcmi alone is about 1.1 nA/V at tt and 1.5 nA/V at ff and 70 C, because iin follows it and drives the 2 pF source. The row therefore needs both a quieter vcm and a quieter vcmi. Capacitors of 70x70 and 50x50 um on vcm and pquiet reach about 2 mV/V at tt, but take 7,400 um2 of MIM against the 2,000 um2 planned for the reference filters.

Cure
----

The tail current moves with vdd in proportion to gm/I of the tail times the lag of pquiet, plus gds/I of the tail. The pair turns that into a change of its vsg of n kT/q times dI/I, and vcm takes the share of it given by the pair's gate capacitance against the capacitance on vcm. The cure therefore lowers the lag of pquiet, gives the tail more headroom so that it leaves triode at ss and 0 C, and puts more capacitance on vcm and vcmi without more MIM.

The steps below were simulated in turn on the schematic, each with ``signoff sim signoff/cortia.toml psr --corner <corner> --schematic``. Each step keeps the ones before it unless it says otherwise.

.. list-table:: psr in nA/V at 0 and 70 C
   :header-rows: 1

   * - Step
     - tt
     - ss
     - ff
   * - Before
     - 11.9 / 8.4
     - 27.9 / 10.4
     - 10.7 / 9.1
   * - 1. MOS capacitors under the MIMs of vcm (nfet, 960 um2) and vcmi (pfet in accumulation, 480 um2)
     - 3.09 / 2.24
     - 7.75 / 2.97
     - 2.58 / 2.17
   * - 2. lvt pfet capacitor of 480 um2 from pquiet to vdd
     - 2.58 / 1.89
     - 6.35 / 2.48
     - not run
   * - 3. input pair w=1280 l=1 instead of w=640 l=2, same area
     - 1.76 / 1.53
     - 2.23 / 1.56
     - not run
   * - 4. fourteen tail units and a two-unit diode, at half the current density
     - 1.95 / 1.71
     - 2.31 / 1.70
     - not run
   * - 5. step 4 undone, tail and diode units of w=30 instead of w=60
     - 1.62 / 1.39
     - 2.25 / 1.47
     - not run
   * - 6. input pair w=2560 l=0.5
     - 1.80 / 1.85
     - 1.71 / 1.70
     - not run
   * - 7. step 6 undone, pquiet capacitor doubled to 960 um2
     - 1.51 / 1.31
     - 2.03 / 1.38
     - not run
   * - 8. vcm capacitor 1,600 um2, vcmi capacitor 800 um2
     - 1.11 / 0.99
     - 1.39 / 1.01
     - 1.15 / 0.96

A MOS capacitor gives about 3.5 times the capacitance of the MIM per area. The vcm capacitor is an nfet_01v8 in strong inversion at vdd/2. vcmi at 0.5 V would leave an nfet near threshold at ss, so its capacitor is a pfet_01v8 with its n-well, source and drain on vss, held in accumulation by the positive gate. The pquiet capacitor is a pfet_01v8_lvt with its source, drain and n-well on vdd, because its gate sits only one tail vsg below vdd.

The pair at l=1 runs deeper in weak inversion, so its vsg falls by about 0.1 V and the tail keeps 0.32 V at ss and 0 C instead of 0.23 V (a2_bias bench, ss). The tail's gds then falls from 8.1 to 3.9 uS there. Step 4 lowered the tail's vdsat further but doubled its gate-drain capacitance, so pquiet lagged more and psr rose. Units of w=30 go the other way and halve that capacitance along with gm/I of the tail. Step 6 lowered vcm further, but out then moved more than vcm, because the short pair lowers A2's gain and with it A2's own rejection of the output stage's supply, so it is not kept.

After step 8, vcm moves 0.66 to 1.51 mV/V and vcmi 1.75 to 2.21 mV/V, the largest of each at ss and 0 C and at ff and 70 C. vcm is then still worth about 1.4 nA/V at ss and 0 C on its own, and the margin to the row there is 0.6 nA/V.

The MIMs are unchanged (2,075 um2 in the references and 625 um2 in A2). The MOS capacitors add 3,360 um2 of gate. About 2,475 um2 of it can lie under the MIM plates, and the rest (about 900 um2 of gate) needs area of its own unless the MIMs grow to cover it.

The other rows were rerun on the schematic at tt, ss and ff with the noise, stab, ac and tran benches. Input noise fell at every corner, from 42.7 / 45.5, 40.0 / 42.3 and 46.8 / 54.2 fA/rtHz to 39.6 / 41.3, 38.2 / 39.7 and 41.7 / 43.9 fA/rtHz (tt, ss and ff at 0 / 70 C). pm_differentiator fell from 91.8 to 85.5 deg at tt and from 100.7 to 76.2 deg at ss, and reads 93.0 deg at ff. Bandwidth is 1.69 MHz at tt, 1.40 MHz at ss and 2.05 MHz at ff, and supply current is 1.27 mA at tt. The settle bypass time constants are 1.5 to 2.0 us on vcm, 0.9 to 1.5 us on vcmi (bias_ref bench) and 0.3 to 7.1 us on pquiet (a2_bias bench).
