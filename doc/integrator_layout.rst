Integrator layout
=================

The integrator cell holds A1, the folded-cascode OTA, Ci, a cap_mim_m3_1 of 15.65 um square, and the overload comparator, which flags a railed A1 on the over port. It is drawn by Magic scripts from the PDK's device generators and built with ``make layout``. The comparator is a cell of its own (overload, from layout/overload.tcl), which is built first and placed as the instance xover. The cell is 205.8 um wide and 170.6 um high (35,115 um²), and most of it is taken by the fold sinks, whose 1,408 um of width at l = 8 um keep their flicker noise below the pair's. The comparator fills the space right of Ci, so the cell kept its size when it was added.

.. figure:: integrator_layout.png
   :width: 100%

   The drawn layout (not extracted), rendered by ``make picture`` from the layout of commit 634d413. The fold sinks are at the bottom, the input pair above them with Ci and then the overload comparator to its right, and the PMOS row at the top. The metal3 trunks run up the left edge.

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
     - xmn_ref, xmn_pref, xmn_pcas, xmn_casc1, xmn_casc2, xmn_ncas (l = 2.2 um)
     - one instance each
   * - input pair, two rows
     - xmp_in1 (A) and xmp_in2 (B), pfet_01v8_lvt, w = 20 um a finger, l = 0.4 um
     - 20 instances of two fingers each, in ABBA five times over BAAB five times, so both devices have their centroid at the centre of the array. A dummy instance closes each end of a row.
   * - PMOS row
     - xmp_tail (five instances of 14 fingers), xmp_pref, xmp_ncas, xmp_pcas, xmp_top1, xmp_casc1, xmp_casc2, xmp_top2
     - the mirror and its cascodes in the order top1, casc1, casc2, top2
   * - beside the pair
     - Ci, top plate on iin
     - one
   * - right of Ci
     - the overload comparator
     - one instance xover of the cell overload

The input pair sits in its own n-well on tail, which is its body in the schematic. The dummies have gate, source, drain and well on tail, so LVS drops them as shorted devices and the schematic does not list them. The PMOS row has its own n-well on vdd, and the NMOS rows sit in the substrate on vss. Each region is closed by a tap ring contacted up to metal1, and a tap strip runs between every two rows, so no diffusion lies more than 15 um from a tap.

Wiring
------

Each row carries one metal2 track for every net that it uses. Source and drain stripes reach their track through via1, and each device's gate contacts are strapped on metal1 to a track just above the row. Stripes of a device shorter than its row are extended on metal1 to the lowest track. The tracks end on vertical metal3 trunks, one for each net, in a channel along the left edge, and a tap ring reaches its net where that net's track crosses it. Ci's plates both come out on metal4. The top plate reaches the iin trunk on a metal4 wire over the pair, and the bottom plate reaches the vint trunk from its strip on the right, over Ci. The bottom plate is on vint because its parasitic capacitance to the substrate would otherwise load iin.

The comparator's iin leaves the top plate's wire just left of Ci, runs under Ci on metal4 and rises to the gate track of xmp_sense_low. It crosses only the sense pair's own drain and tail tracks. The other five ports of the comparator leave its upper edge on metal3 and reach their trunks on metal4 wires between the pair and the PMOS row. The wires step up in the order vcmi, ibias, vss, vdd, over, which is the order of their trunks in both channels, so none of them crosses the trunk of another port. The over wire is the highest, farthest from the pair's iin tracks, and it crosses no trunk at all because the over trunk is the last one in the channel.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Port
     - Layer
     - Function
   * - iin
     - metal3 trunk
     - inverting input of A1, Ci's top plate and the gate of the comparator's xmp_sense_low
   * - vint
     - metal3 trunk
     - output of A1 and Ci's bottom plate
   * - vcmi
     - metal3 trunk
     - non-inverting input of A1 and the comparator's reference
   * - ibias
     - metal3 trunk
     - bias current sunk by A1's xmn_ref, which the comparator's xmn_ref mirrors
   * - over
     - metal3 trunk
     - overload flag, high while iin is away from vcmi (datasheet, Start-up and recovery, for its trip points and the corner where it does not rise)
   * - vdd
     - metal3 trunk
     - supply, also the n-wells of the PMOS row and of the comparator's PMOS
   * - vss
     - metal3 trunk
     - ground, also the substrate

Overload comparator
-------------------

The overload cell is 74.2 um wide and 51.1 um high (3,794 um²). It is drawn with the same rows, tap rings and trunks as the integrator, in three regions stacked from the bottom up. Parallel units of the schematic are drawn as one instance with a finger for each unit.

.. figure:: overload_layout.png
   :width: 80%

   The drawn overload comparator (not extracted), rendered by ``make picture`` from the layout of commit 634d413. The sense pair is at the bottom, the NMOS region in the middle and the PMOS region at the top.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Region, bottom to top
     - Devices
     - Instances
   * - sense pair, n-well on tail
     - xmp_sense_low and xmp_sense_high (pfet_01v8_lvt, w = 4 um a finger, l = 1 um)
     - four instances of two fingers, in the order low, high, high, low
   * - NMOS, substrate on vss
     - xmn_ref, xmn_low, xmn_low_copy, xmn_high_copy, xmn_high in one row, the NAND's and inverters' NMOS in the next
     - one instance each
   * - PMOS, n-well on vdd
     - the NAND's and inverters' PMOS in one row, then xmp_ref1 to xmp_ref4, xmp_tail1 to xmp_tail3, xmp_low1 and xmp_low2, xmp_high1 and xmp_high2 (w = 1 um, l = 4 um)
     - one instance for each group, of four, three, two and two fingers

The sense pair has its own n-well on tail, which is its body in the schematic, and every other PMOS sits in the n-well on vdd. The cell's trunks run up its left edge in its own channel. The five ports that the integrator reaches from above come first and run up to the cell's upper edge. The iin trunk comes last and is only as long as its via, so the gate track of xmp_sense_low crosses no trunk. The trip nodes, the NAND and the inverters are two regions away from the sense pair. In the extracted integrator, iin has 0.001 fF to over and no capacitance to trip_low, trip_high, flag or flag_n.

The gate strap of a device is normally as wide as the space between its outer contacts. The inverters' l = 0.15 um gates would leave a strap under metal1's minimum width, so there the strap is as wide as the gate contact's own metal1 pad.

Sign-off
--------

The results below are from ``signoff run signoff/core.toml`` on commit b911879, which took 60 s with the planted fault. The layout is built first by ``make layout`` (13 s for the three cells), because the sign-off command builds nothing. The integrator's GDS depends on the overload cell's, so make draws the comparator first. The Makefile's ``signoff`` target depends on ``layout``, and the planted fault rebuilds the layout in its copy with ``make -B layout``.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Check
     - Result
     - Time
   * - DRC, the PDK's KLayout deck on one thread and Magic's full rules
     - no violation
     - 33 s
   * - LVS, Magic and netgen
     - 45 devices and 7 ports match
     - 13 s
   * - extraction, capacitance only
     - 3,026 fF of wiring
     - 12 s
   * - row integrator_flatness, extracted layout, at most 0.5 dB
     - 0.152 dB at tt, 0.128 dB at ss, 0.197 dB at ff
     - 19 s
   * - planted fault cascode_on_wrong_fold
     - caught by LVS
     - 25 s

The row integrator_flatness compares the cell's transimpedance times frequency at 1 MHz with its value at 10 kHz, with the 2 pF source capacitance on iin and Cd at code 16 (kit MIM capacitors) on vint. Its limit is the integrator error of 0.5 dB at 1 MHz that the A1 loop budget allows.

The channel's ac testbench was run with both drawn cells extracted and the other cells as schematics (``signoff sim signoff/cortia.toml ac --corner tt,ss,ff`` on commit b911879), and again with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner and temperature
     - Bandwidth, extracted cells
     - Bandwidth, schematic
     - vint - vref, extracted cells
   * - tt, 0 C
     - 1.746 MHz
     - 1.782 MHz
     - -0.65 mV
   * - tt, 70 C
     - 1.619 MHz
     - 1.654 MHz
     - -0.19 mV
   * - ss, 0 C
     - 1.459 MHz
     - 1.483 MHz
     - -0.35 mV
   * - ss, 70 C
     - 1.367 MHz
     - 1.391 MHz
     - 1.08 mV
   * - ff, 0 C
     - 2.099 MHz
     - 2.152 MHz
     - -0.93 mV
   * - ff, 70 C
     - 1.917 MHz
     - 1.969 MHz
     - -1.34 mV

Extraction of Ci
----------------

Magic's extraction counts part of a MIM capacitor twice. It adds a metal4-to-metal3 overlap capacitance wherever metal4 lies over the capm top plate, although the top plate shields the metal4 from the metal3 bottom plate and the device model's area and perimeter terms already hold that capacitance. On a cell that holds one cap_mim_m3_1 of 15.65 um square with the generator's full top contact, ``signoff extract`` gives 22.3 fF between the plates beside the device, with 6.9 fF from the bottom plate and 1.6 fF from the top plate to the substrate, and in the integrator 23.5 fF lay between iin and vint, 4.5% of Ci. Ci's top plate is therefore contacted over a strip of 20% of its width on the side of its trunk (``ccov +20``), which changes nothing in the device and leaves 6.2 fF between iin and vint in the extracted integrator (``signoff run signoff/core.toml`` on commit 502cabe), about 1.2% of Ci. With the top plate on iin and the comparator added, the same run on commit b911879 gives 6.6 fF. The channel's transimpedance at 10 kHz and code 16 from the tran testbench at tt is then 0.984 MOhm with both drawn cells extracted, against 0.952 MOhm with the full contact and 0.995 MOhm on the schematic (``signoff sim signoff/cortia.toml tran --corner tt``).
