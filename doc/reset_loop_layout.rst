Reset loop layout
=================

The reset_loop cell holds H(s) (h_amp and h_net), the bias of the pseudo-resistors (reset_bias), the averager that feeds R1 with the mean of vint, the three devices that set the clamp level of R1's input, the return path (reset_return), which contains the transdiodes, the buffer that holds x at vref, the class-AB followers and the 24:1 reducer, and the settle mode. The settle mode consists of its control logic (settle_control), the switches that move H's output (ho) from C2's far plate (vh) to the summing node (settle_switch), the driver that sets vh while settle is asserted (settle_driver), and the two devices that tie vavg to vint in settle. The cell is drawn by a Magic script from the PDK's device generators with the row, tap and trunk procedures that the integrator uses (layout/common.tcl), and is built with ``make layout``. It is 172.2 um wide and 273.1 um high (47,007 um²). Its seven MIM capacitors take 5,885 um², and C2 alone takes 3,364 um². The averager's MOS capacitor has 500 um² of gate in an island of 54.8 um by 14.0 um.

.. figure:: reset_loop_layout.png
   :width: 100%

   The drawn layout (not extracted), rendered by ``make picture`` from the layout of commit 2499233. The NMOS rows are at the bottom and the PMOS rows on vdd above them. Above these are the well on x, the averager's and the clamp's NMOS region and their PMOS row on vdd, then the small wells on htail, p2, p4 and vb, with C1 at the top left. C2 is at the lower right, with Cc, Rz, Cb, the averager's MOS capacitor and the driver's feedback capacitor above it, and the two bypasses of the buffer's level shift (xcl_n, xcl_p) right of Cb. The settle island with its own channel is at the upper right. The cell's metal3 trunks run up the left edge.

Placement
---------

Devices are placed in rows with their tops aligned, and each tap ring or n-well is one region of rows. Parallel units of the schematic that share all four nets are drawn as one instance with one finger for each unit, because LVS merges parallel devices. A series chain of eight units (xsc1 to xsc8, xse1 to xse8) is one instance of eight fingers whose inner stripes are left unwired, so the shared diffusions between fingers are the chain's inner nodes. The driver's four series PMOS devices (xfb_r1 to xfb_r4, l = 20 um) are drawn the same way as two instances of two fingers, one to a row, and the node between them (fb_r2) has a trunk. The driver's tail units xtail_in1 and xtail_in2 are one instance of two fingers, and its input devices of w = 20 um (xin_ref, xin_sig) have four fingers of 5 um each.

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
     - xa1 to xa16, then R1 (xr1), the settle switch's xsf_sum and its half-size dummy xsf_dummy, and the follower xf_p in a short row of their own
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
   * - above the averager's capacitor
     - the driver's feedback capacitor xfb_cap
     - none
   * - settle island NMOS, three rows
     - the control logic's NMOS, then xsb_n, xsf_n, xpark, xavg_set_n, the driver's gate switches (xgate_n, xgate_off) and xout_n, then the driver's tails, its input pair (xin_ref, xin_sig) and its feedback pair (xfb_ref, xfb_sig, nfet_01v8_lvt)
     - substrate on vss, one p-tap ring
   * - settle island PMOS on vdd, two rows
     - the control logic's PMOS, then xsb_p, xsf_p, xavg_set_p, xgate_p, xout_p, the driver's four park devices and its mirror load (xload, xmirror)
     - n-well on vdd
   * - settle island, well on tapm, two rows
     - xfb_r1 and xfb_r2, then xfb_r3 and xfb_r4
     - n-well on tapm

Every n-well carries its own tap ring, contacted up to metal1 and tied to the well's net on each row, and a tap strip runs between every two rows of a region. The six wells that are not on vdd follow the schematic's bodies. R1 has its well on x, a low-impedance copy of vref, and the two PMOS devices of the settle switch on sum share that well, so the only junctions on H's summing node (sum) are those of R1's drain and of xsf_sum and xsf_dummy to x, which have no DC bias across them. The gate of H's input device and the top plates of C1 and C2 are the other connections of sum. The driver's series PMOS devices have their well on tapm, their body in the schematic.

R1's source is on lim, which the pass device xlim drives from vavg. The clamp row is the lowest row of its region and sits right above R1's row, so lim is a short metal3 jumper between two short tracks. Its extracted wiring is 8.0 fF, of which 0.4 fF is to sum, because the dn track lies between the tracks of lim and sum in R1's row.

The schematic's m = 5 capacitor is drawn as five fingers of one instance, which LVS merges as it merges parallel units. Its island stands in the capacitor column above Cb and carries no track to the channel. Its ring and its gate track reach the trunks of vss and vavg on metal4 instead, so that no metal2 track crosses the small wells at its height. The trunk of vavg is the rightmost of the channel, so its metal4 wire crosses no other trunk.

The driver's feedback capacitor of 31.6 um square is drawn as C2 is (see Wiring), as a 2 by 2 array of 15.8 um units. Its top plate is on fb and its bottom plate on vh, as in the schematic.

Reducer
-------

Each polarity of the 24:1 reducer is a 5 by 5 array of single units (w = 1 um, l = 2 um). The output unit (xmn_out, xmp_out) sits in the middle of the middle row and the 24 diode units surround it, so both devices have their centroid at the centre of the array. A dummy unit closes each end of a row. The dummies have gate, source and drain on the rail (vss for the NMOS array, vdd for the PMOS array), so LVS drops them as shorted devices, and the schematic does not list them.

Wiring
------

Each row carries one metal2 track for every net that it uses, and the tracks end on vertical metal3 trunks, one for each net, in a channel along the left edge, as in the integrator. A row whose tracks need more height than its devices grows downwards, and its stripes are extended on metal1 to the lowest track. Nets local to one row (the buffer's tail, the averager's tail, the inner nodes of the control logic's NAND and NOR gates) have no trunk. Two local nets span two rows, lim and vavg_mirror, and each is joined by a metal3 jumper near the right end of the shorter row, with a via2 on each of its tracks. The jumper of vavg_mirror also joins the gate track of the averager's PMOS diode to its drain track. The trunk of sum lies between those of vss and vref, and C1 sits next to the trunks, so that little capacitance from vint reaches sum (see below). H's output device and output source, and Cc's bottom plate, are on ho, which has its own trunk.

Every capacitor plate reaches its trunk on metal4. The schematic's C2 of 58 um square is larger than the generator draws (30 um at most), so it is drawn as a 2 by 2 array of 29 um units of exactly its area. The generator joins the plates only within a column of the array, so a metal4 bar over the array joins the top plates and one under it joins the bottom plates. Rz (res_high_po, w = 0.35 um, l = 20 um) stands left of Cc and drives Cc's top plate (cz) directly. The bypasses xcl_n and xcl_p stand in Cb's row, so their top plates take gnf and gpf on metal4 wires that run above the row and drop onto each plate's contact strip, and their bottom plates take vb on one wire under the row.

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
   * - tapm
     - metal3 trunk
     - reference of the settle driver from vref's tap, and the well of its series PMOS devices
   * - ibias
     - metal3 trunk
     - 2 uA bias current sunk by xmb_ref, and the driver's tail bias
   * - settle
     - metal3 trunk
     - settle request, input of the control logic
   * - vdd
     - metal3 trunk
     - supply, also the n-well of the PMOS region
   * - vss
     - metal3 trunk
     - ground, also the substrate

Settle island
-------------

The settle mode's devices are drawn flat in the reset_loop cell, in an island at the upper right, above the driver's feedback capacitor and right of every region that reaches its height (79.7 um by 90.6 um). The island has a channel of its own with 28 trunks along its left side, and its rows end on those trunks, so none of its metal2 tracks crosses a region of the cell. The 15 nets that the island shares with the rest of the cell (fb, tapm, vss, vdd, nt, settle, ibias, vint, vavg, x, vh, ho, mid, f_off and f_on) each join the cell's trunk of the same net by a metal4 wire with a via3 at each end. The wires step up from the island's lower edge at a pitch of 1.2 um and pass below C1. The vint wire passes above C1 instead, so that it crosses no trunk of sum. The settle and tapm ports are short trunks of the cell's channel at the ends of their wires.

The T-switch from ho to sum has its middle (mid) on a trunk that reaches R1's row, where xsf_sum and xsf_dummy stand next to R1. mid's track lies next to sum's in that row, and adds 2.5 fF to sum in the extracted cell. mid is parked on x outside settle. Note that fb is held only through the series PMOS devices, so its trunks and its gate track have tapm, vss or vdd beside them. A logic net next to fb would step the driver's offset at every edge of settle. The extracted fb has 1.2 fF to vint and at most 0.8 fF to any logic net (f_on), against 10.7 fF to f_on when their trunks were side by side.

Sign-off
--------

The results below are from ``signoff run signoff/core.toml`` on commit 634d413, which signed off both drawn cells in 61 s and caught the planted fault. The times are for both cells together. ``make layout`` draws the reset loop in 7.7 s.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Check
     - Result
     - Time
   * - DRC, the PDK's KLayout deck on one thread and Magic's full rules
     - no violation
     - 32 s
   * - LVS, Magic and netgen
     - 139 devices after merging (232 in the schematic) and 74 nets match, with 8 ports
     - 11 s
   * - extraction, capacitance only
     - 3,648 fF of wiring
     - 11 s
   * - row reset_loop_operating_point, extracted layout, at most 50 mV
     - 0.78 mV at tt, 0.35 mV at ss, 0.08 mV at ff
     - 16 s

The row reset_loop_operating_point runs bench/blocks/reset_core.sp, which closes the cell's loop around a stand-in for A1 and Ci at zero input and prints vint - vref. Its limit is the 50 mV within which every bench of the channel must find vint before it measures. The bench gives a starting point to the averager's and the clamp's nets, because without one Newton fails at ss on the schematic and on the extracted cell alike. The bench holds settle low. It reads a supply current of 5.11 uA at tt, 4.78 uA at ss and 5.86 uA at ff.

The channel's ac, loop and idle testbenches were run with the integrator and the reset loop extracted and the bias, references and differentiator cells as schematics (``signoff sim signoff/cortia.toml ac --corner tt`` and the same for loop and idle, on commit 8684d77, whose cells are drawn as those of commit 634d413), and ac and loop again with ``--schematic``. The extracted runs took 74 s, 284 s and 230 s on one thread each.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at tt
     - 0 C, extracted (schematic)
     - 70 C, extracted (schematic)
     - Limit
   * - reset loop phase margin at 0 nA
     - 87.5 deg (87.5)
     - 73.7 deg (75.0)
     - at least 45 deg
   * - reset loop phase margin at 5 nA, worse sign
     - 89.1 deg (89.5)
     - 87.4 deg (88.1)
     - at least 45 deg
   * - reset loop crossover at 0 nA
     - 27.7 Hz (27.6)
     - 23.2 Hz (23.2)
     -
   * - reset loop crossover at +5 nA
     - 244 Hz (244)
     - 207 Hz (206)
     -
   * - -3 dB bandwidth
     - 1.783 MHz (1.804)
     - 1.670 MHz (1.691)
     - at least 1 MHz
   * - transimpedance at 10 kHz
     - 973 kOhm (986)
     - 1,007 kOhm (1,021)
     -
   * - vint - vref, largest of 0 and 5 nA in the loop bench
     - 0.56 mV (0.57)
     - 15.3 mV (6.7)
     - at most 50 mV
   * - vint - vref in the ac bench
     - 0.44 mV (0.44)
     - 4.71 mV (1.46)
     - at most 50 mV
   * - idle bench, change of transimpedance for a 14 nA tone on 5 nA
     - 0.08%
     - 0.15%
     - at most 2%
   * - idle bench, vint - vref at its operating point
     - 0.51 mV
     - 15.3 mV
     - at most 50 mV

The idle bench's mean of vint - vref over the 14 nA tone is 4.37 mV at 0 C and -11.1 mV at 70 C on the extracted cells. The larger offsets of the extracted cell at 70 C come from the extraction of the summing node's junctions (see below).

Extraction of H's capacitors
----------------------------

Magic's extraction adds 305 fF between sum and vh, which is 4.5% of C2 and the same term beside the device that the integrator's Ci shows (Integrator layout, section Extraction of Ci). C1, Cc, Cb, xcl_n and xcl_p are contacted over a strip of 20% of their width, as Ci is, which leaves 1.8 fF between sum and vint beside C1 on the extracted cell of commit 634d413 (36 fF in the kit's model). C2's four units keep the full contact, because their top plates are joined through it. The drawn C2 is 0.6% larger than the schematic's one device, because four units have twice its perimeter, so H's gain k = C1/C2 is about 5% low on the extracted cell. The driver's feedback capacitor keeps the full contact for the same reason, and the extraction adds 96 fF between fb and vh beside it, 4.8% of its 2 pF.

Rz is extracted as res_high_po_0p35, the kit's model for that width, in place of the schematic's res_high_po at w = 0.35 um.

Extraction of the summing node's junctions
------------------------------------------

xsf_dummy has its source and drain both on sum. Magic gives its source the diffusion area and perimeter of the whole node (1.07 um² and 9.68 um, against 0.12 um² and 1.42 um drawn) and keeps the drawn values on the other terminals of sum, so the extracted sum has about twice its drawn junction to x. The junction's leakage at 70 C must be balanced by R1, which moves vint away from vref. In the ac bench at tt and 70 C, the extracted cell gives 4.71 mV, and the same netlist with only that source set back to its drawn area and perimeter gives 1.41 mV, against 1.46 mV on the schematic. At 0 C the term is negligible.
