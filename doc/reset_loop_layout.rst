Reset loop layout
=================

The reset_loop cell holds H(s) (h_amp and h_net), the bias of the pseudo-resistors (reset_bias), the averager that feeds R1 with the mean of vint, the three devices that set the clamp level of R1's input, and the return path (reset_return), which contains the transdiodes, the buffer that holds x at vref, the class-AB followers and the 24:1 reducer. It is drawn by a Magic script from the PDK's device generators with the row, tap and trunk procedures that the integrator uses (layout/common.tcl), and is built with ``make layout``. The cell is 164.0 um wide and 227.8 um high (37,348 um²). Its four MIM capacitors take 4,384 um², and C2 alone takes 3,364 um². The averager's MOS capacitor has 500 um² of gate in an island of 54.8 um by 14.0 um.

.. figure:: reset_loop_layout.png
   :width: 100%

   The drawn layout (not extracted), rendered by ``make picture`` from the layout of commit 2ed2c60. The NMOS rows are at the bottom and the PMOS rows on vdd above them. Above these are the well on x, the averager's and the clamp's NMOS region and their PMOS row on vdd, then the small wells on htail, p2, p4 and vb, with C1 at the top. C2 is at the lower right, with Cc, Rz, Cb and the averager's MOS capacitor above it. The metal3 trunks run up the left edge.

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
   * - averager and clamp NMOS, two rows
     - xlim, xclamp_replica and xclamp_return in a short row next to R1, then the averager's pair (xavg_in, xavg_fb) and its tail xavg_tail
     - substrate on vss, one p-tap ring
   * - averager and clamp PMOS, one row
     - the averager's mirror (xavg_diode, xavg_out) and xclamp_source
     - n-well on vdd
   * - well on htail
     - H's input pair, pfet_01v8_lvt, as two instances of w = 5 um each in the order 1 2 2 1
     - n-well on htail
   * - wells on p2, p4 and vb
     - xb with xc1 to xc8, xd with xe1 to xe8, and the follower diode xd_p
     - one n-well each, on its source
   * - above the wells
     - C1
     - none
   * - above Cb
     - the averager's MOS capacitor xavg_cap, one instance of five fingers of w = 10 um and l = 10 um
     - substrate on vss, a p-tap ring of its own

Every n-well carries its own tap ring, contacted up to metal1 and tied to the well's net on each row, and a tap strip runs between every two rows of a region. The five wells that are not on vdd follow the schematic's bodies. R1 has its well on x, a low-impedance copy of vref, so the only junction on H's summing node (sum) is R1's drain to x, which has no DC bias across it. The gate of H's input device and the top plates of C1 and C2 are the other connections of sum.

R1's source is on lim, which the pass device xlim drives from vavg. The clamp row is the lowest row of its region and sits right above R1's row, so lim is 9.4 um of metal3 between two short tracks. Its extracted wiring is 6.3 fF, of which 0.2 fF is to sum, because the dn track lies between the tracks of lim and sum in R1's row.

The schematic's m = 5 capacitor is drawn as five fingers of one instance, which LVS merges as it merges parallel units. Its island stands in the capacitor column above Cb and carries no track to the channel. Its ring and its gate track reach the trunks of vss and vavg on metal4 instead, so that no metal2 track crosses the small wells at its height. The trunk of vavg is the rightmost of the channel, so its metal4 wire crosses no other trunk.

Reducer
-------

Each polarity of the 24:1 reducer is a 5 by 5 array of single units (w = 1 um, l = 2 um). The output unit (xmn_out, xmp_out) sits in the middle of the middle row and the 24 diode units surround it, so both devices have their centroid at the centre of the array. A dummy unit closes each end of a row. The dummies have gate, source and drain on the rail (vss for the NMOS array, vdd for the PMOS array), so LVS drops them as shorted devices, and the schematic does not list them.

Wiring
------

Each row carries one metal2 track for every net that it uses, and the tracks end on vertical metal3 trunks, one for each net, in a channel along the left edge, as in the integrator. A row whose tracks need more height than its devices grows downwards, and its stripes are extended on metal1 to the lowest track. Nets local to one row (the buffer's tail, the averager's tail) have no trunk. Two local nets span two rows, lim and vavg_mirror, and each is joined by a metal3 jumper near the right end of the shorter row, with a via2 on each of its tracks. The jumper of vavg_mirror also joins the gate track of the averager's PMOS diode to its drain track. The trunk of sum lies between those of vss and vref, and C1 sits next to the trunks, so that little capacitance from vint reaches sum (see below).

Every capacitor plate reaches its trunk on metal4. The schematic's C2 of 58 um square is larger than the generator draws (30 um at most), so it is drawn as a 2 by 2 array of 29 um units of exactly its area. The generator joins the plates only within a column of the array, so a metal4 bar over the array joins the top plates and one under it joins the bottom plates. Rz (res_high_po, w = 0.35 um, l = 20 um) stands left of Cc and drives Cc's top plate (cz) directly.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Port
     - Layer
     - Function
   * - vint
     - metal3 trunk
     - input of H through C1, and input of the averager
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

The results below are from ``signoff run signoff/core.toml`` on commit f0bdec2, which signed off both drawn cells in 23 s with the planted fault. The times are for both cells together. ``make layout`` draws the reset loop in 2.8 s.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Check
     - Result
     - Time
   * - DRC, the PDK's KLayout deck on one thread and Magic's full rules
     - no violation
     - 12 s
   * - LVS, Magic and netgen
     - 82 devices after merging (176 in the schematic) and 49 nets match, with 6 ports
     - 5 s
   * - extraction, capacitance only
     - 2,390 fF of wiring
     - 5 s
   * - row reset_loop_operating_point, extracted layout, at most 50 mV
     - 1.03 mV at tt, 0.39 mV at ss, 1.57 mV at ff
     - 7 s

The row reset_loop_operating_point runs bench/blocks/reset_core.sp, which closes the cell's loop around a stand-in for A1 and Ci at zero input and prints vint - vref. Its limit is the 50 mV within which every bench of the channel must find vint before it measures. The bench gives a starting point to the averager's and the clamp's nets, because without one Newton fails at ss on the schematic and on the extracted cell alike. The same bench reads a supply current of 5.10 uA at tt, 4.78 uA at ss and 5.45 uA at ff.

The channel's ac, loop and idle testbenches were run with the integrator and the reset loop extracted and the bias and differentiator cells as schematics (``signoff sim signoff/cortia.toml ac --corner tt`` and the same for loop and idle, on commit f0bdec2), and ac and loop again with ``--schematic``. They took 43 s, 97 s and 56 s on one thread each.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - 0 C, extracted (schematic)
     - 70 C, extracted (schematic)
     - Limit
   * - reset loop phase margin at 0 nA
     - 87.8 deg (87.7)
     - 77.9 deg (77.2)
     - at least 45 deg
   * - reset loop phase margin at 5 nA, worse sign
     - 89.6 deg (89.5)
     - 88.2 deg (88.1)
     - at least 45 deg
   * - reset loop crossover at 0 nA
     - 31.9 Hz (31.9)
     - 26.3 Hz (26.4)
     -
   * - reset loop crossover at +5 nA
     - 241 Hz (244)
     - 202 Hz (205)
     -
   * - -3 dB bandwidth
     - 1.755 MHz (1.790)
     - 1.625 MHz (1.660)
     - at least 1 MHz
   * - transimpedance at 10 kHz
     - 972 kOhm (983)
     - 1,006 kOhm (1,018)
     -
   * - vint - vref, largest of 0 and 5 nA in the loop bench
     - 0.71 mV (0.70)
     - 3.32 mV (3.26)
     - at most 50 mV
   * - vint - vref in the ac bench
     - 0.65 mV (0.63)
     - 0.25 mV (0.17)
     - at most 50 mV
   * - idle bench, change of transimpedance for a 14 nA tone on 5 nA
     - 0.07%
     - 0.10%
     - at most 2%
   * - idle bench, vint - vref at its operating point
     - 0.70 mV
     - 3.32 mV
     - at most 50 mV

The idle bench's mean of vint - vref over the 14 nA tone is 4.10 mV at 0 C and 0.71 mV at 70 C on the extracted cells.

Extraction of H's capacitors
----------------------------

Magic's extraction adds 305 fF between sum and vh, which is 4.5% of C2 and the same term beside the device that the integrator's Ci shows (Integrator layout, section Extraction of Ci). C1, Cc and Cb are contacted over a strip of 20% of their width, as Ci is, which leaves 1.8 fF between sum and vint beside C1 on the extracted cell of commit f0bdec2 (36 fF in the kit's model). C2's four units keep the full contact, because their top plates are joined through it. The drawn C2 is 0.6% larger than the schematic's one device, because four units have twice its perimeter, so H's gain k = C1/C2 is about 5% low on the extracted cell.

Rz is extracted as res_high_po_0p35, the kit's model for that width, in place of the schematic's res_high_po at w = 0.35 um.

Recovery path
-------------

The recovery path is not drawn, because reset_loop does not instantiate it yet. It adds 24 transistors and a PMOS capacitor of about 3.4 pF (xhold_cap, four units of w = 10 um and l = 10 um with source, drain and body on vdd). About 85 um by 90 um is kept free for it above the averager's capacitor and right of the small wells, from x = 79 um to the right edge and from y = 137 um to the top edge.

The capacitor goes into that space as an island like the averager's, with its ring on vdd in an n-well of its own, about 46 um by 15 um, and its ring and gate track reach their trunks on metal4 at a height where no other metal4 runs. The transistors go in regions added to the script after the well on vb, each with its own tap ring or n-well and with ybottom 2 um above the region below, so that C1 moves up above them. Their new nets are added to the trunk list, and the nets that the path shares with the cell (vint, iin, vavg, sum, x, pt and nt) already have trunks. xswitch, the one PMOS device with its well on x, joins the row of R1, which keeps its track of sum short. Two regions of two rows each make the cell about 35 um taller, unless some of the transistors are also drawn as islands in the kept space.
