Trim interface
==============

cortia_trim is the serial port that holds the Cd codes. It keeps four 5-bit codes, one for each channel, and the channel uses code0, while the four-channel array will use all four. The host writes or reads one code in each 8-bit frame. The block is written in SystemVerilog (logic/cortia_trim.sv) and routed on sky130hd by the stock OpenROAD flow.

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
   * - sdo
     - output
     - serial data to the host, changed on the falling edge of sclk, low while cs_n is high
   * - code0 .. code3
     - output, 5 bits each
     - the Cd code of channels 0 to 3, bit 4 the MSB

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
     - 7
     - write bit, 1 to write and 0 to read
   * - 2, 3
     - 6, 5
     - channel address, bit 6 the MSB
   * - 4 to 8
     - 4 to 0
     - code, MSB first (ignored in a read frame)

A frame is applied when cs_n rises, and only if exactly eight rising edges were counted since cs_n fell and the write bit is set. The addressed code then takes the frame's last five bits. A read frame changes nothing, and neither does a frame with fewer or more than eight edges.

In every frame, sdo carries the addressed channel's code during the last five bits, MSB first. The first bit is driven on the falling edge after the third rising edge, so the host samples the code on rising edges 4 to 8. In a write frame this is the code before the write. sdo carries no data in the first three bits of a frame.

Each fall of cs_n starts a new frame, and no bit of an earlier frame is kept. The fall is not used to clear the bit count directly, because an asynchronous clear by cs_n would race the apply at the rise of cs_n. It sets a frame mark instead, and the first rising edge of sclk that finds the mark set starts the count again from one. Edges of sclk while cs_n is high are ignored.

Timing
------

The sclk period in the constraints is 100 ns (10 MHz). The host must change sdi within 20 ns after a falling edge, and it samples sdo on the rising edge with 20 ns of external delay. cs_n must fall at least half an sclk period before the first rising edge and rise at least half a period after the last falling edge, with sclk low in between.

cs_n is both a clock and data. Its rise clocks the codes and its fall clocks the frame mark, while its level enables the sclk registers and gates sdo. The crossings between cs_n and sclk are bounded to half an sclk period with ``set_max_delay -ignore_clock_latency`` and are excluded from hold checks with ``set_false_path -hold``, because the host keeps sclk low around every edge of cs_n. The codes are bounded to half an sclk period after the rise of cs_n, since they only set the Cd switches between frames.

Reset
-----

While rst_n is low, every code is 16 (10000), the bit count, the shift register, the readout register and the frame mark are cleared, and sdo is low, so no output is unknown after reset. rst_n must be released while the port is idle, and its release is not timed. A reset in the middle of a frame also clears the count, so the frame is cut short and is not applied unless exactly eight edges follow the release.

Verification
------------

The logic bench compiles two testbenches with Icarus Verilog 13 (``iverilog -g2012``, ``vvp -n``) and prints the sum of their failures. The testbench (logic/cortia_trim_testbench.sv) drives frames as a mode 0 host and compares the codes after every frame, sdo before every sampling edge and sdo while cs_n is high with a reference model of the frame rules. It writes and reads back every code at every address, sends frames of 0 to 32 edges to every address, resets in the middle of frames after 0 to 9 edges, and sends 3,000 random frames from a fixed seed, some of them cut by a reset or followed by sclk edges while cs_n is high. The reset test (logic/cortia_trim_reset_test.sv) asserts rst_n after time 0 and checks every output with ``$isunknown`` and against its reset value, during reset, with frames sent during reset, after the release and after a reset in the middle of a read.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Testbench
     - Checks
     - Failures
   * - testbench
     - 34,978
     - 0
   * - reset test
     - 176
     - 0

The planted fault (tests/faults/long_frame_applies.patch) lets a frame of nine or more edges apply, and the testbench reports 3,835 failures with it.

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
     - 27.77 ns
     - 29.17 ns
     -
   * - worst hold slack
     - 0.848 ns
     - 0.261 ns
     -
   * - worse of the two (logic_slack_slow, logic_slack_fast)
     - 0.848 ns
     - 0.261 ns
     - at least 0
   * - violations (logic_violations)
     - 0
     -
     - at most 0

The block has 39 flip-flops and 281 cells, 77 of them tap cells, in 2,897 um², which is 46% of the core. Hold slack is the binding figure at both corners, because the setup paths have half an sclk period or more. The worst setup path runs from cs_n through its tree and the sdo gate to sdo.

The figures of both tables are from ``signoff sim signoff/cortia.toml logic --corner tt`` and ``signoff sim signoff/cortia.toml flow --corner tt`` on commit f2fff84. The flow took 2.6 minutes with two cores.

.. figure:: trim_layout.png
   :width: 60%

   The routed block, the flow's own final picture (final_all) of that run, scaled to 440 pixels.
