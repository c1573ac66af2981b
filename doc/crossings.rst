Crossings of the operating ranges
=================================

The specification's corners pair slow devices with a low supply, cold and high passives, and fast devices with a high supply, heat and low passives. Each block's shortest testbench was also run where those ranges cross, once and outside CI, from the configuration crossings/crossings.toml (``make crossings``). The reset loop and H take their margins from the channel's loop and stab testbenches, because their own block testbenches start from nodesets inside the cell, and the bias cell is judged through the channel's ac testbench. The idle deck shows A1's swing where Ci is lowest.

.. list-table:: Crossing corners
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.7 V
     - 70 C
     - low
   * - ss_passives_low
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - 70 C
     - high

Every row held at every crossing. The figures come from ``signoff run crossings/crossings.toml`` on commit cae2704, with the integrator extracted and the other cells as schematics, which ended in SIGNOFF PASS.

.. list-table:: Results at the crossings
   :header-rows: 1

   * - Figure (limit)
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
   * - A1 phase margin on its own testbench, deg (45)
     - 83.5
     - 85.8
     - 84.9
     - 84.6
   * - A2 phase margin on its own testbench, deg (45)
     - 71.8
     - 50.6
     - 55.0
     - 67.3
   * - H's phase margin, stab testbench, deg (45)
     - 86.2
     - 81.2
     - 81.1
     - 86.9
   * - reset loop margin at 0 nA, deg (45)
     - 87.8
     - 76.7
     - 87.4
     - 79.3
   * - reset loop margin at 5 nA, deg (45)
     - 87.3
     - 87.8
     - 86.9
     - 88.1
   * - bandwidth, MHz (1)
     - 1.47
     - 1.91
     - 2.19
     - 1.34
   * - vint - vref in the ac testbench, mV (50)
     - 0.35
     - 0.71
     - 0.34
     - 1.32
   * - change of a 14 nA tone's transimpedance against a 1 nA tone, % (2)
     - 0.03
     - 0.25
     - 0.10
     - 0.03

A2's own testbench gives its thinnest margin at ff_hot_low, 50.6 deg, where its second stage is weakest at the low supply; inside the channel (stab testbench, code 0 and 31) the same corner gives 75.7 deg. At ss_passives_low Ci is about 0.45 pF, so the 14 nA tone at 10 kHz swings vint by about 0.5 V, and A1 carries it with vint's mean 5.9 mV from vref and the transimpedance 0.10% from the 1 nA tone's.
