Trim interface
==============

cortia_trim is the serial port that holds the Cd codes and the settle bits and reports the overload flags. It keeps a 5-bit code and a settle bit for each of four channels and returns the four channels' over flags in a status register. The channel uses code0, settle0 and over0, while the four-channel array will use all four. The host writes or reads one register in each 16-bit frame. The block is written in SystemVerilog (logic/cortia_trim.sv) and routed on sky130hd by the stock OpenROAD flow.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Port
     - Direction
     - Function
   * - rst_n
     - input
     - asynchronous reset, active low
   * - cs_n
     - input
     - chip select, active low, which frames a transfer
   * - sclk
     - input
     - serial clock, low while idle
   * - sdi
     - input
     - serial data from the host, sampled on the rising edge of sclk
   * - over0 .. over3
     - input
     - overload flag of channels 0 to 3 from the channel's comparator, active high and asynchronous to sclk
   * - sdo
     - output
     - serial data to the host, changed on the falling edge of sclk, low while cs_n is high
   * - code0 .. code3
     - output, 5 bits each
     - the Cd code of channels 0 to 3, bit 4 the MSB
   * - settle0 .. settle3
     - output
     - settle mode of channels 0 to 3, active high, each driven by a flip-flop

Frames
------

The port works in SPI mode 0. While cs_n is low, each rising edge of sclk shifts one bit of sdi in, MSB first.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Rising edge
     - Frame bit
     - Contents
   * - 1
     - 15
     - write bit, 1 to write and 0 to read
   * - 2, 3
     - 14, 13
     - register select, bit 14 the MSB
   * - 4, 5
     - 12, 11
     - channel address, bit 12 the MSB (used by the code register only)
   * - 6 to 11
     - 10 to 5
     - not used
   * - 12 to 16
     - 4 to 0
     - data, MSB first (ignored in a read frame)

A frame is applied when cs_n rises, and only if exactly sixteen rising edges were counted since cs_n fell and the write bit is set. The selected register then takes the frame's data bits. A read frame changes nothing, and neither does a frame with fewer or more than sixteen edges.

In every frame, sdo carries the selected register during the last five bits, MSB first. The first bit is driven on the falling edge after the eleventh rising edge, so the host samples the data on rising edges 12 to 16. In a write frame this is the value before the write. sdo carries no data in the first eleven bits of a frame.

Each fall of cs_n starts a new frame, and no bit of an earlier frame is kept. The fall is not used to clear the bit count directly, because an asynchronous clear by cs_n would race the apply at the rise of cs_n. It sets a frame mark instead, and the first rising edge of sclk that finds the mark set starts the count again from one. Edges of sclk while cs_n is high are ignored.

Registers
---------

.. list-table::
   :header-rows: 1
   :widths: 10 12 44 16 18

   * - Select
     - Register
     - Data bits 4 to 0
     - Access
     - Reset value
   * - 0
     - code
     - the addressed channel's code
     - read and write
     - 10000
   * - 1
     - settle
     - 0, then settle3 to settle0
     - read and write
     - 01111
   * - 2
     - status
     - 0, then over3 to over0 after the synchronizer
     - read only
     - not stored
   * - 3
     - none
     - 00000
     - read only
     - not stored

The settle register holds the four settle bits in one word and ignores the channel address, so the host must keep a copy of all four bits and write them together. Bit 4 of a settle write is ignored. A write to the status register or to select 3 changes nothing.

Settle and overload
-------------------

The logic only stores the settle bits and reports the flags, and the host times every pulse. After power-up and the release of rst_n every channel is in settle mode. The host keeps settle set for 0.5 ms and then clears it with a write.

The host finds a rising edge of a channel's over flag by polling the status register. It then ramps that channel's excitation off, sets the channel's settle bit for 0.5 ms, holds off for a further 1 ms and ramps the excitation on again. The flags are not latched, so a flag that rises and falls between two status reads is not seen.

Status synchronizer
-------------------

The over flags come from analog comparators and can change at any time. Each flag passes two flip-flops clocked by the rising edge of sclk while cs_n is low, and rst_n clears both stages. The first stage samples the flags on every rising edge of a frame, and the second stage takes the first stage's value on the next rising edge. The readout register loads the second stage on the falling edge after rising edge 11.

A status read therefore returns the flags as they were at rising edge 10 of the same frame, with a latency of two rising edges (10 and 11) before the readout takes them. The host samples the flag bits on rising edges 13 to 16, that is 3 to 6 sclk periods after the sampling edge (300 to 600 ns at 10 MHz). A change after rising edge 10 appears in the next status read. A flag that changes close to rising edge 10 can be read as either level, but the first stage has one sclk period to resolve before the second stage samples it, so sdo never carries a metastable value.

Timing
------

The sclk period in the constraints is 100 ns (10 MHz). The host must change sdi within 20 ns after a falling edge, and it samples sdo on the rising edge with 20 ns of external delay. cs_n must fall at least half an sclk period before the first rising edge and rise at least half a period after the last falling edge, with sclk low in between.

cs_n is both a clock and data. Its rise clocks the codes and the settle bits and its fall clocks the frame mark, while its level enables the sclk registers and gates sdo. The crossings between cs_n and sclk are bounded to half an sclk period with ``set_max_delay -ignore_clock_latency`` and are excluded from hold checks with ``set_false_path -hold``, because the host keeps sclk low around every edge of cs_n. The codes and the settle bits are bounded to half an sclk period after the rise of cs_n, since they are static levels that change only when a frame ends. The over inputs are false paths, because each one enters its own synchronizer and no two flags need to be read coherently.

Reset
-----

While rst_n is low, every code is 16 (10000), every settle bit is 1, the bit count, the shift register, the readout register, both synchronizer stages and the frame mark are cleared, and sdo is low, so no output is unknown after reset. rst_n must be released while the port is idle, and its release is not timed. A reset in the middle of a frame also clears the count, so the frame is cut short and is not applied unless exactly sixteen edges follow the release.

Verification
------------

The logic bench compiles two testbenches with Icarus Verilog 13 (``iverilog -g2012``, ``vvp -n``) and prints the sum of their failures. The testbench (logic/cortia_trim_testbench.sv) drives frames as a mode 0 host and compares the codes and settle bits after every frame, sdo before every sampling edge and sdo while cs_n is high with a reference model of the frame rules. The over flags are changed only between the 10 ns steps on which the host moves sclk, so they are asynchronous to sclk and the model takes them at rising edge 10 without a race.

The testbench covers the following cases:

* every code at every address and every settle pattern with every channel address, written and read back, and each settle bit set and cleared alone
* writes of every data value to the status register and to select 3, with the codes and settle bits checked afterwards
* every one of the 16 flag patterns set between frames and read back
* every pattern changed inside a status read, 1.5 ns before and after rising edge 10, just after rising edge 9 and just before rising edge 11, and at four random times, with the value read compared to the flags at rising edge 10
* frames of 0 to 40 edges to the code, settle and status registers, and resets in the middle of frames after 0 to 17 edges
* 3,000 random frames from a fixed seed while the flags toggle at random times, some of them cut by a reset or followed by sclk edges while cs_n is high

The reset test (logic/cortia_trim_reset_test.sv) asserts rst_n after time 0, toggles the flags at random times and checks every output signal on its own with ``$isunknown`` and against its reset value. It does so during reset, with code and settle writes sent during reset, after the release and after a reset in the middle of a read of each register. It also checks that a status read after reset returns known bits and that the settle register reads 01111.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Testbench
     - Checks
     - Failures
   * - testbench
     - 47,292
     - 0
   * - reset test
     - 4,870
     - 0

The planted fault (tests/faults/long_frame_applies.patch) lets a frame of seventeen or more edges apply. With it, ``python3 bench/logic.py`` on a patched copy reports 3,980 failures, all in the testbench.

Layout
------

The flow bench (logic/flow/run.py) empties its work folder and runs the stock flow with logic/flow/config.mk on a fixed 100 by 100 um die with the core from 10 to 90 um. It repairs and times at two corners, slow (sky130_fd_sc_hd__ss_100C_1v60) and fast (sky130_fd_sc_hd__ff_n40C_1v95), with a derate of 0.95 early and 1.05 late. After the flow, a script reads the routed design and its extracted parasitics and prints the worst setup and hold slack at each corner. The violations are the markers in the detailed router's DRC report, the nets that fail the antenna check, and the max slew, max capacitance and max fanout violations of the final report.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - slow
     - fast
     - limit
   * - worst setup slack
     - 27.88 ns
     - 29.20 ns
     -
   * - worst hold slack
     - 0.908 ns
     - 0.265 ns
     -
   * - worse of the two (logic_slack_slow, logic_slack_fast)
     - 0.908 ns
     - 0.265 ns
     - at least 0
   * - violations (logic_violations)
     - 0
     -
     - at most 0

The block has 60 flip-flops and 398 cells, 77 of them tap cells, in 4,359 um², which is 69% of the core. Hold slack is the binding figure at both corners, because the setup paths have half an sclk period or more. The worst setup path runs from cs_n through its tree and the sdo gate to sdo.

The figures of both tables are from ``signoff sim signoff/cortia.toml logic --corner tt`` and ``signoff sim signoff/cortia.toml flow --corner tt`` on commit cafaea0. The flow took 5.5 minutes with two cores.

.. figure:: trim_layout.png
   :width: 60%

   The routed block, the flow's own final picture (final_all) of that run, scaled to 440 pixels.
