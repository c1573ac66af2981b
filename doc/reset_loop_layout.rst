Reset loop layout
=================

The reset_loop cell holds H(s) (h_amp and h_net), the bias of the pseudo-resistors (reset_bias) and the return path (reset_return), which contains the transdiodes, the buffer that holds x at vref, the class-AB followers and the 24:1 reducer. It is drawn by a Magic script from the PDK's device generators with the row, tap and trunk procedures that the integrator uses (layout/common.tcl), and is built with ``make layout``. The cell is 161.6 um wide and 199.3 um high (32,200 um²). Its four MIM capacitors take 4,384 um², and C2 alone takes 3,364 um².

.. figure:: reset_loop_layout.png
   :width: 100%

   The drawn layout (not extracted), rendered by ``make picture`` from the layout of commit 7888b89. The NMOS rows are at the bottom, the PMOS rows on vdd above them, and the small wells on x, htail, p2, p4 and vb at the top with C1 above them. C2 is at the lower right, with Cc, Rz and Cb above it. The metal3 trunks run up the left edge.

Placement
---------

Devices are placed in rows with their tops aligned, and each tap ring or n-well is one region of rows. Parallel units of the schematic that share all four nets are drawn as one instance with one finger for each unit, because LVS merges parallel devices. A series chain of eight units (xsc1 to xsc8, xse1 to xse8) is one instance of eight fingers whose inner stripes are left unwired, so the shared diffusions between fingers are the chain's inner nodes.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Region, bottom to top
     - Devices
     - Body
   * - NMOS, nine rows
     - the microamp mirrors and nt diodes, the series sinks, H's loads and output device, the buffer's pair and tail, the transdiodes and replicas (nfet_01v8_lvt), and the reducer's NMOS array
     - substrate on vss, one p-tap ring
   * - PMOS on vdd, eight rows
     - the nanoamp sources gated by pt, H's bias, tail source and output source, the buffer's loads, and the reducer's PMOS array
     - n-well on vdd
   * - well on x, two rows
     - xa1 to xa16, then R1 (xr1) and the follower xf_p in a short row of their own
     - n-well on x
   * - well on htail
     - H's input pair, pfet_01v8_lvt, as two instances of w = 5 um each in the order 1 2 2 1
     - n-well on htail
   * - wells on p2, p4 and vb
     - xb with xc1 to xc8, xd with xe1 to xe8, and the follower diode xd_p
     - one n-well each, on its source
   * - above the wells
     - C1
     - none

Every n-well carries its own tap ring, contacted up to metal1 and tied to the well's net on each row, and a tap strip runs between every two rows of a region. The five wells that are not on vdd follow the schematic's bodies. R1 has its well on x, a low-impedance copy of vref, so the only junction on H's summing node (sum) is R1's drain to x, which has no DC bias across it. The gate of H's input device and the top plates of C1 and C2 are the other connections of sum.

Reducer
-------

Each polarity of the 24:1 reducer is a 5 by 5 array of single units (w = 1 um, l = 2 um). The output unit (xmn_out, xmp_out) sits in the middle of the middle row and the 24 diode units surround it, so both devices have their centroid at the centre of the array. A dummy unit closes each end of a row. The dummies have gate, source and drain on the rail (vss for the NMOS array, vdd for the PMOS array), so LVS drops them as shorted devices, and the schematic does not list them.

Wiring
------

Each row carries one metal2 track for every net that it uses, and the tracks end on vertical metal3 trunks, one for each net, in a channel along the left edge, as in the integrator. A row whose tracks need more height than its devices grows downwards, and its stripes are extended on metal1 to the lowest track. Nets local to one row (the buffer's tail) have no trunk. The trunk of sum lies between those of vss and vref, and C1 sits next to the trunks, so that little capacitance from vint reaches sum (see below).

Every capacitor plate reaches its trunk on metal4. The schematic's C2 of 58 um square is larger than the generator draws (30 um at most), so it is drawn as a 2 by 2 array of 29 um units of exactly its area. The generator joins the plates only within a column of the array, so a metal4 bar over the array joins the top plates and one under it joins the bottom plates. Rz (res_high_po, w = 0.35 um, l = 20 um) stands left of Cc and drives Cc's top plate (cz) directly.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Port
     - Layer
     - Function
   * - vint
     - metal3 trunk
     - input of H through C1, and R1's source
   * - iin
     - metal3 trunk
     - output of the reducer, to the integrator's input
   * - vref
     - metal3 trunk
     - reference of H and of the buffer that holds x
   * - ibias
     - metal3 trunk
     - 2 uA bias current sunk by xmb_ref
   * - vdd
     - metal3 trunk
     - supply, also the n-well of the PMOS region
   * - vss
     - metal3 trunk
     - ground, also the substrate

Sign-off
--------

The results below are from ``signoff run signoff/core.toml`` on commit 7888b89, which signed off both drawn cells in 27 s with the planted fault. The times are for both cells together. ``make layout`` draws the reset loop in 2.3 s.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Check
     - Result
     - Time
   * - DRC, the PDK's KLayout deck on one thread and Magic's full rules
     - no violation
     - 14 s
   * - LVS, Magic and netgen
     - 73 devices after merging (166 in the schematic) and 44 nets match, with 6 ports
     - 5 s
   * - extraction, capacitance only
     - 2,220 fF of wiring
     - 5 s
   * - row reset_loop_operating_point, extracted layout, at most 50 mV
     - 0.001 mV at tt, 0.023 mV at ss, 0.280 mV at ff
     - 7 s

The row reset_loop_operating_point runs bench/blocks/reset_core.sp, which closes the cell's loop around a stand-in for A1 and Ci at zero input and prints vint - vref. Its limit is the 50 mV within which every bench of the channel must find vint before it measures. The same bench reads a supply current of 5.10 uA at tt, 4.77 uA at ss and 5.44 uA at ff.

The channel's loop and ac testbenches were run with the integrator and the reset loop extracted and the bias and differentiator cells as schematics (``signoff sim signoff/cortia.toml loop --corner tt`` and the same for ac, on commit 7888b89), and again with ``--schematic``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - 0 C, extracted (schematic)
     - 70 C, extracted (schematic)
     - Limit
   * - reset loop phase margin at 0 nA
     - 87.9 deg (87.8)
     - 78.2 deg (77.3)
     - at least 45 deg
   * - reset loop phase margin at 5 nA, worse sign
     - 89.6 deg (89.6)
     - 88.3 deg (88.2)
     - at least 45 deg
   * - reset loop crossover at 0 nA
     - 31.1 Hz (31.3)
     - 26.1 Hz (26.4)
     -
   * - reset loop crossover at +5 nA
     - 242 Hz (244)
     - 205 Hz (206)
     -
   * - -3 dB bandwidth
     - 1.771 MHz (1.790)
     - 1.642 MHz (1.660)
     - at least 1 MHz
   * - vint - vref, largest of 0 and 5 nA in the loop bench
     - 0.10 mV (0.08)
     - 3.05 mV (3.06)
     - at most 50 mV

Extraction of H's capacitors
----------------------------

Magic's extraction adds 305 fF between sum and vh, which is 4.5% of C2 and the same term beside the device that the integrator's Ci shows (Integrator layout, section Extraction of Ci). Between sum and vint it adds 3.3 fF beside C1 (36 fF in the kit's model), which counts the same term and the wiring. The drawn C2 is 0.6% larger than the schematic's one device, because four units have twice its perimeter. Together these raise H's gain k = C1/C2 by about 4%, while the extracted integrator's Ci is about 4.5% high, so the reset loop's crossover at 0 nA stays within 1.2% of the schematic's. No correction is applied.

Rz is extracted as res_high_po_0p35, the kit's model for that width, in place of the schematic's res_high_po at w = 0.35 um.

Recovery path
-------------

The recovery path is not drawn yet. Above Cb and right of the small wells, about 85 um by 78 um is free, which holds about 20 small transistors and 2 pF of MIM. A larger path makes the cell taller. The recovery path's regions are added to the script after the well on vb, each with its own tap ring or n-well and with ybottom 2 um above the region below, so that C1, which is placed above the last region, moves up above them. Their rows start at the trunk channel like every other row and may run right over the free space. Its new nets are added to the trunk list, and nets that it shares with the cell already have trunks. A PMOS device with its well on x joins the row of R1, which keeps its track of sum short. Its capacitors go above Cb with the mim procedure, at a y above Cb's bottom-plate wire.
