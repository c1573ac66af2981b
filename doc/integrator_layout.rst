Integrator layout
=================

The integrator cell holds A1, the folded-cascode OTA, and Ci, a cap_mim_m3_1 of 15.65 um square. It is drawn by a Magic script from the PDK's device generators and built with ``make layout``. The cell is 205.8 um wide and 170.6 um high (35,115 um²), and most of it is taken by the fold sinks, whose 1,408 um of width at l = 8 um keep their flicker noise below the pair's.

.. figure:: integrator_layout.png
   :width: 100%

   The drawn layout (not extracted), rendered by ``make picture`` from the layout of commit 2ed2c60. The fold sinks are at the bottom, the input pair above them with Ci to its right, and the PMOS row at the top. The metal3 trunks run up the left edge.

Placement
---------

Devices are placed in rows with their tops aligned. A device split into several instances stays one device in the schematic, because LVS merges parallel devices.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Row, bottom to top
     - Devices
     - Instances
   * - fold sinks, four rows
     - xmn_sink1, xmn_sink2 (nfet_01v8, w = 16 um a finger, l = 8 um)
     - four instances of 11 fingers each, two to a row, in the order 1 2, 2 1, 1 2, 2 1
   * - bias and NMOS cascodes
     - xmn_ref, xmn_pref, xmn_pcas, xmn_casc1, xmn_casc2, xmn_ncas
     - one instance each
   * - input pair, two rows
     - xmp_in1 (A) and xmp_in2 (B), pfet_01v8_lvt, w = 20 um a finger, l = 0.4 um
     - 20 instances of two fingers each, in ABBA five times over BAAB five times, so both devices have their centroid at the centre of the array. A dummy instance closes each end of a row.
   * - PMOS row
     - xmp_tail (five instances of 14 fingers), xmp_pref, xmp_ncas, xmp_pcas, xmp_top1, xmp_casc1, xmp_casc2, xmp_top2
     - the mirror and its cascodes in the order top1, casc1, casc2, top2
   * - beside the pair
     - Ci, top plate on vint
     - one

The input pair sits in its own n-well on tail, which is its body in the schematic. The dummies have gate, source, drain and well on tail, so LVS drops them as shorted devices and the schematic does not list them. The PMOS row has its own n-well on vdd, and the NMOS rows sit in the substrate on vss. Each region is closed by a tap ring contacted up to metal1, and a tap strip runs between every two rows, so no diffusion lies more than 15 um from a tap.

Wiring
------

Each row carries one metal2 track for every net that it uses. Source and drain stripes reach their track through via1, and each device's gate contacts are strapped on metal1 to a track just above the row. Stripes of a device shorter than its row are extended on metal1 to the lowest track. The tracks end on vertical metal3 trunks, one for each net, in a channel along the left edge, and a tap ring reaches its net where that net's track crosses it. Ci's plates both come out on metal4 and reach the vint and iin trunks on metal4 above the pair.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Port
     - Layer
     - Function
   * - iin
     - metal3 trunk
     - inverting input of A1 and Ci's bottom plate
   * - vint
     - metal3 trunk
     - output of A1 and Ci's top plate
   * - vcmi
     - metal3 trunk
     - non-inverting input of A1
   * - ibias
     - metal3 trunk
     - bias current sunk by xmn_ref
   * - vdd
     - metal3 trunk
     - supply, also the PMOS row's n-well
   * - vss
     - metal3 trunk
     - ground, also the substrate

Sign-off
--------

The results below are from ``signoff run signoff/core.toml`` on commit 64ebe1d, which took 19 s with the planted fault. The layout is built first by ``make layout`` (2 s), because the sign-off command builds nothing. The Makefile's ``signoff`` target depends on ``layout``, and the planted fault rebuilds the layout in its copy with ``make -B layout``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Check
     - Result
     - Time
   * - DRC, the PDK's KLayout deck on one thread and Magic's full rules
     - no violation
     - 10 s
   * - LVS, Magic and netgen
     - 19 devices and 6 ports match
     - 6 s
   * - extraction, capacitance only
     - 2,616 fF of wiring
     - 5 s
   * - row integrator_flatness, extracted layout, at most 0.5 dB
     - 0.141 dB at tt, 0.119 dB at ss, 0.182 dB at ff
     - 8 s
   * - planted fault cascode_on_wrong_fold
     - caught by LVS
     - 8 s

The row integrator_flatness compares the cell's transimpedance times frequency at 1 MHz with its value at 10 kHz, with the 2 pF source capacitance on iin and Cd at code 16 (kit MIM capacitors) on vint. Its limit is the integrator error of 0.5 dB at 1 MHz that the A1 loop budget allows.

The channel's ac testbench was run with the integrator extracted and the other cells as schematics (``signoff sim signoff/cortia.toml ac --corner CORNER`` on commit 64ebe1d), and again with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner and temperature
     - Bandwidth, extracted integrator
     - Bandwidth, schematic
     - vint - vref, extracted integrator
   * - tt, 0 C
     - 1.778 MHz
     - 1.790 MHz
     - -0.02 mV
   * - tt, 70 C
     - 1.649 MHz
     - 1.660 MHz
     - 1.40 mV
   * - ff, 0 C
     - 2.150 MHz
     - 2.164 MHz
     - 0.65 mV
   * - ff, 70 C
     - 1.965 MHz
     - 1.977 MHz
     - 0.52 mV
   * - ss, 70 C
     - 1.386 MHz
     - 1.396 MHz
     - 2.37 mV
   * - ss, 0 C
     - no figure, false operating point
     - no figure, false operating point
     - 592 mV

At ss and 0 C the whole channel settles in a false operating point with the schematic too, so that case says nothing of the layout.

Extraction of Ci
----------------

Magic's extraction counts part of a MIM capacitor twice. It adds a metal4-to-metal3 overlap capacitance wherever metal4 lies over the capm top plate, although the top plate shields the metal4 from the metal3 bottom plate and the device model's area and perimeter terms already hold that capacitance. On a cell that holds one cap_mim_m3_1 of 15.65 um square with the generator's full top contact, ``signoff extract`` gives 22.3 fF between the plates beside the device, with 6.9 fF from the bottom plate and 1.6 fF from the top plate to the substrate, and in the integrator 23.5 fF lay between iin and vint, 4.5% of Ci. Ci's top plate is therefore contacted over a strip of 20% of its width on the side of the vint trunk (``ccov +20``), which changes nothing in the device and leaves 6.2 fF between iin and vint in the extracted integrator (``signoff run signoff/core.toml`` on commit 502cabe), about 1.2% of Ci. The channel's transimpedance at 10 kHz and code 16 from the tran testbench at tt is then 0.984 MOhm with both drawn cells extracted, against 0.952 MOhm with the full contact and 0.995 MOhm on the schematic (``signoff sim signoff/cortia.toml tran --corner tt``).
