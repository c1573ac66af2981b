================================
cortia transimpedance channel
================================

cortia is one channel of a transimpedance front end for impedance and lock-in sensing of nanodevices and electrodes, built as a hard macro in SKY130 at 1.8 V. It converts an input current to a voltage with 1 MOhm of transimpedance to beyond 1 MHz, and it works from 1.7 to 1.9 V and from 0 to 70 C.

The channel has no feedback resistor. An integrator (A1 with Ci = 0.5 pF) converts the input current to the voltage vint, and a differentiator (A2 with Rd near 25 kOhm, Cd and Cfd) converts vint back to a voltage proportional to the current, so the transimpedance is Rd·Cd/Ci and its noise is that of Rd divided by the ratio Cd/Ci. A DC reset loop senses vint against vref and returns the input's DC current, up to 5 nA of either sign, through biased pseudo-resistors and a 24:1 current reducer, so the integrator does not saturate on it. Cd is 15 pF plus a 5-bit bank with a 0.32 pF LSB, and its code trims the gain once in production.

Block diagram
=============

::

                              Ci 0.5 pF
                          +------||------+
                          |              |                    Cfd
    iin --+---------------+---|-\        |                +---||---+
          |                   |  >-------+--- vint --||---+--/\/\--+
     Cs 2 pF (source)  vcmi --|+/  A1              Cd     |   Rd   |
          |                                     d4..d0    +--|-\   |
          |                                                  |  >--+--- out
          |                                           vcm ---|+/ A2
          |
          +--- 1/24 reducer <--- pseudo-resistors <--- vh <--- H(s) <--- vint, vref

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Cell
     - Contents
   * - integrator
     - A1, a folded-cascode OTA with a pfet_01v8_lvt input pair in common centroid, and Ci (cap_mim_m3_1)
   * - reset_loop
     - H(s) around a Miller-compensated two-stage amplifier, the biased pseudo-resistors, the averager and clamp that feed H's integral path with vint's mean, the back-to-back transdiodes and the 24:1 reducer in common centroid
   * - differentiator
     - A2, a two-stage Miller op-amp with a pfet_01v8_lvt pair, Rd (res_high_po), Cfd, and Cd as 15 pF plus the 5-bit bank with transmission gates
   * - bias
     - mirrors of the 10 uA reference current, and the filtered references vcmi, vref and vcm

The integrator and the reset loop are drawn, and the bias and differentiator cells are schematics.

Ports
=====

.. list-table::
   :header-rows: 1
   :widths: 14 12 26 48

   * - Port
     - Direction
     - Level
     - Function
   * - iin
     - input
     - held at vcmi, about 0.5 V
     - current input, DC up to 5 nA of either sign
   * - out
     - output
     - DC at vcm, about vdd/2
     - voltage output
   * - d4 .. d0
     - input
     - vss or vdd
     - Cd code, d4 the MSB, 15 pF at code 0 to 24.92 pF at code 31
   * - iref
     - input
     - about 0.7 V
     - 10 uA reference current, sunk by the bias cell
   * - settle
     - input
     - vss or vdd
     - high: settle mode, set by the host after power-up and for 0.5 ms after each rising edge of over
   * - over
     - output
     - vss or vdd
     - high while A1 has left its range, with iin away from vcmi (see Start-up and recovery for its trip points and the corner where it does not rise)
   * - vdd, vss
     - supply
     - 1.7 to 1.9 V
     - supply and ground

Operating conditions
====================

The testbenches apply the conditions below. The input is driven by a current source in parallel with its source capacitance.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Condition
     - Range
   * - supply vdd
     - 1.7 to 1.9 V
   * - temperature
     - 0 to 70 C
   * - source capacitance on iin
     - 2 pF
   * - load on out
     - 5 pF
   * - reference current into iref
     - 10 uA
   * - DC input current
     - -5 to +5 nA
   * - Cd code
     - 0 to 31, 16 before trim

The corners are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors and capacitors high) and ff (1.9 V, 70 C, resistors and capacitors low). Rows that depend on temperature are run at 0 and 70 C at each corner, and the trim rows at every supply too.

Specified figures
=================

Each row of the specification is shown below with its value at every corner, temperature, supply and mismatch sample of the whole sign-off run, its limit and its status in that run. The source column tells whether the value came from the schematic, from the drawn core extracted with the other cells as schematics, or from the error model.

.. include:: datasheet_figures.rst

Transimpedance and trim
=======================

The transimpedance is set by Rd·Cd/Ci, whose resistor and capacitors move with process and temperature. Code 16 gives about 1 MOhm at tt. The production trim picks the code once at 27 C and 1.8 V, and the code then holds over supply and temperature. The plot shows the transimpedance at 10 kHz at code 16 and at the trimmed code at each corner, temperature and supply of the trim rows. Before trim the transimpedance at code 16 spans 0.835 to 1.137 MOhm over the corners, supplies, temperatures and mismatch samples, and after trim it stays within 2% at 27 C and within 3% from 0 to 70 C (trim testbench of the whole run of commit 2ed2c60, extracted core, rest schematic). The error model put 200 mismatch samples at tt through the same procedure (``make yield``, commit 2ed2c60, model figures). Every sample chose code 17 and met both trim rows, with residuals from -0.29 to +0.56% at 27 C and from -1.51 to +2.88% at 0 and 70 C.

.. include:: datasheet_gain.inc

Frequency response
==================

The response is flat from the reset loop's high-pass, which lies below 100 Hz with no DC input, to the poles of the two loops and of Rd·Cfd above 1 MHz. The code scales the gain and moves the bandwidth by at most 5%. At 10 kHz and tt the transimpedance is 0.734, 0.984 and 1.219 MOhm at codes 0, 16 and 31. At code 16 it falls by 3 dB at about 1.70 MHz at tt, 1.46 MHz at ss and 1.92 MHz at ff, read from curves of 20 points a decade (datasheet_ac testbench, commit 2ed2c60, extracted core, rest schematic).

.. include:: datasheet_response.inc

Input noise
===========

The input noise is taken from .noise on the whole channel with 1 nA of DC input at code 16. Around 10 kHz it is set by Rd, by A2's input noise, by the reducer's output devices in the reset path and by the references. It rises below a few kilohertz, and above 100 kHz, where A1's input noise reaches iin through the capacitance on that node. At 10 kHz and 1 nA the input noise is at most 41.5 fA/rtHz at tt, 39.9 at ss and 44.2 at ff over 0 and 70 C (noise testbench of the whole run of commit 988f6a3, extracted core, rest schematic). The plot and the figures that follow in this paragraph are of the datasheet_noise testbench on the earlier commit 2ed2c60, before later changes that include R1 in two units and the return buffer's bypasses, which gave 45.3 fA/rtHz at tt, 41.0 at ss and 56.3 at ff (extracted core, rest schematic). The share of each block at 10 kHz, and the devices that lead it, are given in Input noise at 10 kHz. The plot shows the error model's terms beside the transistor-level curves. At 10 kHz and tt the model gives 20.6 fA/rtHz for Rd, 5.0 for A1, 22.5 for A2, 31.2 for the reset path, 6.7 for the references and 8.3 for H's output through G, 45.2 fA/rtHz in all against 45.3 from .noise on the channel (model bench at tt, commit 2ed2c60). The reset path is above the 22 fA/rtHz of its budget, because the reducer's output device carries the input current and its noise is set by it (Reset path above its noise budget).

.. include:: datasheet_noise.inc

Input range
===========

The largest input signal is limited at low frequency by the integrator's swing, because vint = iin/(2πf·Ci), and at high frequency by the swing of out. vint must stay within ±0.45 V of vref, which is A1's swing at 1.7 V. Out's swing is taken as the range over which out stays within 10 mV of the value that an ideal A2 would give, from a slow current ramp through Rd in the same testbench. At 10 kHz the range is 14.4 nA peak at tt, 16.2 nA at ss and 12.7 nA at ff, and out's swing takes over between 500 and 800 kHz, where the range is 0.8 to 0.9 uA peak (datasheet_ac testbench, commit 2ed2c60, extracted core, rest schematic).

.. include:: datasheet_range.inc

Start-up and recovery
=====================

The DC reset loop is built for a high-pass corner below 100 Hz from teraohm elements, so on its own it needs seconds to bring vint back from saturation, and the reference filters need minutes at ss and 0 C to reach their taps after power-up. Start-up and recovery therefore go through the settle mode, which the host sets through the trim interface's settle bit (settle0 for this channel).

In settle the filters of vcmi, vref, vcm and A2's tail bias are bypassed to their taps, H's amplifier becomes a follower that holds its summing node, and a driver sets vh from vint against vref's tap, so the settle loop is A1's integrator closed through the transdiodes, with a phase margin of 61 to 74 deg at zero input and 51 to 55 deg at 5 nA (settle_loop testbench at tt, ss and ff, 0 and 70 C, whole run of commit 988f6a3, extracted core, rest schematic). When settle falls, H takes vh over with the charge that C2 then holds, and the driver lets go about 4 us later.

The host must keep this rule:

#. After power-up and the release of rst_n, keep settle high for 0.5 ms after the supply and reference current have come up, then clear it.
#. On a rising edge of over, ramp the channel's excitation off, set settle for 0.5 ms, hold off for a further 1 ms, and then ramp the excitation on. Edges of over during the pulse and the hold-off are ignored.

over rises when iin leaves vcmi by about 40 mV at the tt, ss and ff corners (overload testbench, schematic). At the fs corner (fast NMOS, slow PMOS) at 70 C and 1.9 V a run outside CI found that it does not rise when iin falls below vcmi, so a negative overload is not reported there, and the channel returns only through R1. A1 holds iin until vint is within about 0.1 V of a rail, so over rises 62 to 64 us after vint leaves its 0.45 V swing at a 5 nA step, and 39 to 41 us at a 10 nA step. It draws 2.5 to 2.9 uA (overload testbench, schematic).

On the schematic of every cell (recovery testbenches at tt, ss and ff, 0 and 70 C, on commit 2096a6a, before the summing node's switch lost its dummy and the driver's feedback pair was widened), vint was back within 50 mV of vref 0.09 to 0.15 ms after each DC step, and after the steps it stayed there to the end of the 6 ms testbench at every place but two: at ff and 70 C after the step to +5 nA and at ss and 0 C after the step to -5 nA, vint drifted after the release to 54 to 57 mV from vref, because the release leaves vh a few tenths of a millivolt from the value that carries the input, which only R1 removes, in seconds. After power-up the settle loop did not settle within the host's 0.5 ms at ss and at ff and 0 C (Settle loop disturbed during power-up at ss in the design notes). With the reset loop drawn (whole run of commit 988f6a3, plot above), vint was back within 50 mV of vref 0.14 to 0.15 ms after the step to +5 nA, 0.14 to 0.16 ms after the step from -5 nA to 0 and 0.11 to 0.24 ms after the step to -5 nA, with these exceptions: at ff and 70 C no solver found the operating point before the step to +5 nA; after the step to -5 nA vint drifted to 52.1 mV from vref by the end of the deck at tt and 0 C, and came back only after 4.81 ms at ss and 0 C. After power-up vint was at a rail at tt and ss at 0 C, 88 mV from vref at ss and 70 C, and at tt and ff at 70 C and at ff and 0 C vref, vcm and vcmi ended 0.46 to 0.95 V from their operating point. The figures of that run are in the README (Results), and the open places in the pending list.

The excitation must be off during the pulse. With a 14 nA tone at 10 kHz left on through settle after a step to +5 nA, vint ended at the upper rail at tt and 27 C (recovery_tone_on testbench, commit ff64238, extracted core, rest schematic).

Without the host the channel still returns by itself, through R1 alone. After a step to +5 nA with settle never raised, vint was back within 50 mV of vref after 47.5 s at tt, 127 s at ss and 17.8 s at ff (``make hostless``, commit a59f458, schematic, outside CI; at ff the run started from ngspice's transient fallback of the operating point).

Supply rejection
================

A supply ripple at 10 kHz reaches the output mainly through vcm and vcmi, whose filter capacitors are MIMs with MOS capacitors beside them. Referred to the input it is 1.39 to 1.81 nA/V at tt, ss and ff at 0 and 70 C (psr testbench of the whole run of commit 988f6a3, extracted core, rest schematic).

.. include:: datasheet_recovery.inc

Trim procedure
==============

The trim is done once for each channel at 27 C and 1.8 V.

#. Set code 8 and measure the gain from iin to out at nine frequencies from 8 to 12 kHz.
#. Repeat at code 24.
#. Read each sweep at 10 kHz from a quadratic fit in log frequency.
#. Fit the gain as a straight line in the code through the two readings, which holds because the gain is linear in Cd.
#. Take the code nearest 1 MOhm on that line, clamped to 0 to 31. A clamped code is flagged, because the channel's gain then lies outside the trim range.

The two codes must differ, and a sweep that misses 10 kHz, has fewer than three points or does not rise with the code is rejected. The procedure is trim/procedure.py, and the trim testbench runs it inside one ngspice run, so each mismatch sample keeps its own draw through the trim and its check.

Trim interface
==============

cortia_trim is a serial port in SPI mode 0 that holds the Cd codes and the settle bits of four channels and reports their overload flags. This channel uses code0, settle0 and over0. While cs_n is low, each rising edge of sclk shifts one bit of sdi in, MSB first, and sdo changes on the falling edge. It is synthesised and routed on sky130hd by the stock OpenROAD flow.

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
     - register select
   * - 4, 5
     - 12, 11
     - channel address, used by the code register only
   * - 6 to 11
     - 10 to 5
     - not used
   * - 12 to 16
     - 4 to 0
     - data, MSB first, ignored in a read frame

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
     - 0, then over3 to over0 after a two-stage synchronizer
     - read only
     - not stored
   * - 3
     - none
     - 00000
     - read only
     - not stored

A frame is applied when cs_n rises, and only if exactly sixteen rising edges were counted since cs_n fell and the write bit is set. A read frame, a write to a read-only register, or a frame of fewer or more than sixteen edges changes nothing. In every frame sdo carries the selected register, MSB first, during the last five bits. While rst_n is low every code is 16, every settle bit is 1 and the bit count and the shift register are cleared, and each fall of cs_n starts a new frame that keeps no bit of the last one.

A status read returns the over flags as sampled on rising edge 10 of the same frame, two rising edges before the readout takes them, and the host reads them on rising edges 13 to 16. The flags are not latched, so the host polls the status register.

The host times the settle pulses, and the logic only stores the bits. After power-up and the release of rst_n the host keeps settle set for 0.5 ms and then clears it. On a rising edge of a channel's over flag, it ramps that channel's excitation off, sets the channel's settle bit for 0.5 ms, holds off for a further 1 ms and then ramps the excitation on.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Timing
     - Value
   * - sclk period
     - 100 ns (10 MHz) or longer
   * - sdi change after the falling edge of sclk
     - at most 20 ns
   * - cs_n fall to the first rising edge, last falling edge to cs_n rise
     - at least 50 ns, sclk low
   * - over flags sampled
     - rising edge 10 of a status read
   * - rst_n release
     - while the port is idle

The registers, the synchronizer, the routing, the timing at the slow and fast corners and the checks of the logic are given in Trim interface (Registers, Status synchronizer, Timing, Verification and Layout).

Layout
======

The integrator and the reset loop are drawn in Magic from the PDK's device generators, and both pass DRC and LVS. The channel's testbenches simulate them extracted.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Cell
     - Width
     - Height
     - Area
   * - integrator
     - 205.8 um
     - 170.6 um
     - 35,115 um²
   * - reset_loop
     - 172.2 um
     - 273.1 um
     - 47,007 um²

The areas are those of ``signoff run signoff/core.toml`` in the whole run of commit 988f6a3 (``make signoff``), with the reset loop's settle mode and the return buffer's two bypasses drawn. The integrator's has been the same since commit b911879, which placed the overload comparator right of Ci. The differentiator and the bias cell are not drawn yet.

.. figure:: integrator_layout.png
   :width: 100%

   The drawn integrator (layout, not extracted), rendered by ``make picture`` from the layout of commit 634d413. The fold sinks are at the bottom, the input pair above them with Ci and then the overload comparator to its right, and the PMOS row at the top.

.. figure:: reset_loop_layout.png
   :width: 100%

   The drawn reset loop (layout, not extracted), rendered by ``make picture`` from the layout of commit 2499233. The NMOS rows are at the bottom with the PMOS rows above them, C1 is at the top left, C2 at the lower right and the settle mode's island at the upper right.
