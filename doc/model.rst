Error model
===========

The error model computes the channel's transimpedance and input noise from the architecture's
equations, with every parameter taken from testbenches of the cells in the same run. It is the
Python package model/, and the command bench ``model`` (bench/model.py) runs it at a corner,
writes its parameters to model_params.json and its noise spectra to model_noise.csv in the run's
folder, and compares it with the whole channel simulated in the same run. The row
model_agreement bounds the difference at 10 kHz to 0.3 dB at every corner.

Transimpedance
--------------

With s = j2πf, the model is

.. code-block:: text

   Zt(s)  = Rd Cd/Ci / (1 + s Rd Cfd) · D1(s) · D2(s)

   D1(s)  = 1 / (1 + 1/(A1 β1) + L(s))
   β1     = Ci / (Ci + Cs + Cin1 + Cw,iin)
   A1(s)  = gm1 / (go1 + s (Co1 + Ci + Cd + Ctop + Cw,vint)) / (1 + s/ωp1)
   L(s)   = Y(s) / (s Ci),  Y(s) = G H(s) + s Cc,  H(s) = k (1 + ωz/s)

   D2(s)  = 1 / (1 + 1/(A2 β2))
   β2     = Yf / (Yf + s (Cd + Cbot + Cin2 + Csum)),  Yf = 1/Rd + s Cfd
   A2(s)  = A02 (1 + s/ωz2) / ((1 + s/ωa)(1 + s/ωb))

Cd, Ctop and Cbot are those of the code in use. Ctop is the capacitance from the bank's top plate
to ground, which at code 0 holds the 9.9 pF of parked units, and it loads A1 at every code. A2's
gain is fitted with its real load (5 pF, the out wire and Rd with Cfd to the summing node), so
its load does not appear again. Y(s) is the current that the reset loop cell returns into iin for
a volt at vint, G the transdiodes' conductance through the 24:1 reducer at the DC input, and k
H's gain above its zero.

The reset loop gain falls to one at

.. code-block:: text

   fhp = k G / (2π Ci)

which is 29 Hz at zero input and 224 Hz at 5 nA at tt. G/Ci alone, as the DC reset loop section
of the architecture has it, would put the corner near 50 kHz. With k near 1/190 it sits below
the 400 Hz of its budget.

Input noise
-----------

Each term is referred to iin through the same equations, at 1 nA of DC input and code 16 as in
the noise testbench. The total is their root-sum-square.

.. list-table:: Noise terms
   :header-rows: 1

   * - Term
     - Input-referred
     - Source of its density
   * - Rd
     - sqrt(4kT/Rd) · Ci/Cd / \|D1\|
     - the measured Rd at the run's temperature
   * - A1
     - e1 · 2πf (Cs + Ci + Cin1 + Cw,iin)
     - the integrator's own devices
   * - A2
     - e2 · \|D2/β2\| / \|Zt\|
     - A2's devices in the differentiator
   * - reset path
     - ireset
     - the reset loop cell's devices, H's share taken out
   * - references
     - root-sum-square of evcm · \|D2/β2\| / \|Zt\|, evcmi · 2πf (Cs + Ci + Cin1 + Cw,iin) and evref · G \|H\|
     - the bias cell's devices
   * - H
     - eh · G
     - the reset loop cell's devices at vh against x

Parameters
----------

Every parameter comes from a testbench of the run, but for the source's 2 pF, which is the
specification's, and the channel's wire loads, which are read from spice/cortia_channel.sp. The
signal path's parameters are measured at the run's
own temperature and supply and at the seven points of the trim rows (27 C at 1.7, 1.8 and 1.9 V,
0 and 70 C at 1.7 and 1.9 V), in one ngspice run each, with ``alter`` on the supply and ``option
temp``, checked by a thermometer resistor in every ac analysis. The reset loop's and the noise
densities are measured at the run's own point only. Each testbench includes the run's netlist, so
the integrator and the reset loop are their extracted layouts. The tt column is from the run below.

.. list-table:: Parameters and their testbenches
   :header-rows: 1

   * - Parameter
     - Testbench
     - tt
   * - Rd, Cfd, Csum
     - copies of the differentiator's elements on A2's summing node, as the netlist holds them, between two held nodes, at 10 kHz
     - 24.967 kOhm, 3.4495 pF, 28 fF
   * - Ci
     - integrator cell with vint driven and iin held at vcmi, current into iin at 10 kHz
     - 506.2 fF
   * - Cin1
     - integrator cell with iin driven and vint held, less Ci
     - 0.587 pF
   * - Cd, Ctop of every code
     - 32 copies of cd_bank with the top plate driven and the bottom held, at 10 kHz
     - 14.996, 20.116 and 24.917 pF at codes 0, 16 and 31
   * - Cbot
     - cd_bank at codes 0, 1, 2, 4, 8 and 16 with the bottom driven, added up by bit
     - 0.03 to 0.23 pF from code 0 to 31
   * - gm1, go1, Co1, fp1
     - integrator cell with vcmi driven and iin at ac ground, held at DC by feedback from vint, into 15 and 25 pF, fitted from 1 Hz to 30 MHz
     - 3.96 mS, 59.5 dB of gain
   * - A02, fa, fb, fz2
     - a2_opamp with its real load, inn at ac ground, fitted from 10 Hz to 10 MHz
     - 71.2 dB, 37.8 MHz of gain-bandwidth
   * - Cin2
     - a2_opamp with out held and inn driven
     - 0.336 pF
   * - G, k, fz, Cc at 0, +5, -5 and +1 nA
     - the channel built flat with the reset loop cell's output brought to iin through a 0 V source, H and G fitted from 10 mHz to 1 kHz, Cc from 1 to 30 kHz
     - G 17.4 nS at zero input, 137 and 133 nS at +5 and -5 nA, 1/k 188, fz 2.3 Hz
   * - e1, evcmi
     - integrator as in the channel (source, bank, bias cell), its and the bias cell's devices at iin, divided by 2πf (Cs + Ci + Cin1 + Cw,iin)
     - 25.3 nV/rtHz for e1 at 10 kHz
   * - e2, evcm
     - differentiator at code 16 from an ideal vint, with vcm and its bias from the bias cell, its A2's and the bias cell's devices at out, divided by \|D2/β2\|
     - 22.2 nV/rtHz for e2 at 10 kHz
   * - evref
     - the bias cell's devices at vref
     -
   * - eh, ireset
     - the flat channel at 1 nA, the reset loop cell's devices at vh against x, and at iin less (G eh)²
     - eh 230 nV/rtHz
   * - Cs, Cw
     - the specification's 2 pF source, and the wire loads of spice/cortia_channel.sp
     - 2 pF, 20 and 30 fF

Rd and Cfd sit inside the differentiator between nets that are not its ports, so they are
simulated as copies of the elements that the run's netlist puts on A2's summing node, with their
sizes as read from it, and a change of those sizes (a planted fault, or a drawn differentiator)
moves them. The same holds for the Cd of every code, which is simulated from the netlist's
cd_bank.

A2's and A1's noise are taken where the channel has them, not from the amplifiers alone. A1's
tail couples into vcmi, which the bias cell holds only through its filter, and with iin at a hard
ac ground the integrator's bias devices read 2.5 times their noise in the channel. A2's tail
couples into vcm in the same way.

The testbench runs five ngspice decks, two at a time: the channel (codes 0, 16 and 31 at 10 kHz
from zero input, and .noise at 1 nA), the flat channel for the reset loop, the amplifiers and
capacitors, the 32 banks, and the noise decks. Each operating point of the channel decks is
retried with other gmin step factors as in the trim testbench, and vint_offset_mv, the largest
distance of vint from vref among them, is bounded by the project's row op_model. The bench fails
when ngspice reports an error, when a figure or a fit is missing, or when a parameter is not
finite.

Agreement
---------

``signoff sim signoff/cortia.toml model --corner tt`` (through ``make yield``), ``--corner ss`` and
``--corner ff`` on commit 1e593ec, with the integrator and the reset loop extracted and the bias
and differentiator cells as schematics, gave the figures below. Each took 77, 80 and 100 s on two
cores.

.. list-table:: Model against the channel at 10 kHz
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - zt_error_db
     - 0.0117
     - 0.0081
     - 0.0168
   * - model against channel at codes 0, 16 and 31, dB
     - +0.0117, +0.0117, +0.0116
     - +0.0081, +0.0080, +0.0081
     - +0.0168, +0.0168, +0.0168
   * - channel at code 16, MOhm
     - 0.98403
     - 1.09654
     - 0.86502
   * - vint_offset_mv
     - 1.114
     - 0.351
     - 3.973

The model reads 0.1 to 0.2% high at every corner and code. The A1 testbench drives vcmi from an
ideal source, while in the channel vcmi moves with vint and A1's tail, and there the integrator's
error at 10 kHz is 0.54% in place of the model's 0.65% at tt.

.. list-table:: Input noise at 10 kHz, 1 nA DC, code 16, fA/rtHz
   :header-rows: 1

   * - Term
     - tt
     - ss
     - ff
   * - Rd
     - 20.63
     - 18.66
     - 23.52
   * - A1
     - 4.96
     - 4.14
     - 6.34
   * - A2
     - 22.53
     - 17.54
     - 31.87
   * - reset path
     - 31.17
     - 30.14
     - 32.78
   * - references
     - 6.65
     - 4.95
     - 20.25
   * - H
     - 8.34
     - 8.24
     - 8.31
   * - total of the model
     - 45.20
     - 40.91
     - 56.24
   * - .noise of the channel
     - 45.27
     - 40.97
     - 56.31

model_noise.csv holds the same terms from 100 Hz to 10 MHz for the datasheet's plot. The
densities are measured at 10 points a decade over that range, and the model interpolates them as
straight lines in log-log.

Trim yield
----------

``make yield`` runs the model bench at tt and then ``python -m model.trim_yield`` on its
model_params.json. The yield draws 200 mismatch samples with seed 1. Each sample moves Rd, Ci,
Cfd, every one of the 37 units of the Cd bank on its own, and the offsets of A1 and A2, by the
kit's matching constants over the device areas of the run's netlist. Each sample goes through the
production trim (trim/procedure.py): sweeps of the model at codes 8 and 24 from 8 to 12 kHz at
27 C and 1.8 V, then choose_code. The chosen code is checked at the points of the rows
zt_trim_27c and zt_trim_span, with their limits read from signoff/cortia.limits.toml.

.. list-table:: Mismatch of one sample, as the kit gives it
   :header-rows: 1

   * - Device
     - Kit parameter (libs.tech/combined/continuous)
     - One sigma
   * - Rd, res_high_po w=1.41 l=107.2
     - sw_mm_sky130_fd_pr__res_high_po = 2.06e-2 in models_global.spice, over sqrt(w l)
     - 0.168%
   * - Ci, Cfd and every Cd unit, cap_mim_m3_1
     - sw_mm_cmim = 4.7e-3 in models_global.spice, over sqrt((w + dw)(l + dw)) with sw_cap_mim_dw of the corner's parameters_cap file
     - Ci 0.030%, a 0.32 pF unit 0.037%, a 2.5 pF fixed unit 0.013%, Cfd 0.011%
   * - A1 and A2 input pairs, pfet_01v8_lvt
     - sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-2 in models_global.spice, over sqrt of each side's gate area, both sides added
     - 0.86 and 0.43 mV

The run reads each constant from the kit files that its header includes, through a source whose
value is the kit's parameter. The head resistance of res_high_po has a matching constant of its
own (sw_mm_sky130_fd_pr__res_generic_po_head), and it is left out, because the head is about 1%
of Rd. The offsets are drawn and listed with each sample, but no path in the model carries them
to the transimpedance, because neither cap_mim_m3_1 nor res_high_po has a voltage coefficient in
the kit.

In ``make yield`` on commit 2ed2c60 (the model at tt, integrator and reset loop extracted, bias and differentiator schematic) every sample trims to code 17 and meets both rows, so the yield is 100%, with no sample listed as a miss. Without mismatch
the model's residuals after trim are +0.06, +0.10 and +0.14% at 27 C and 1.7, 1.8 and 1.9 V,
-1.16 and -1.09% at 0 C and +2.35 and +2.46% at 70 C. The trim testbench gives -0.08, -0.03,
+0.02, -1.29, -1.20, +2.18 and +2.30% on the same circuit, so the model's temperature and supply
dependence follow the transistors' within the 0.15% by which it reads high.

.. list-table:: Residual after trim over the 200 samples, %
   :header-rows: 1

   * - Point
     - Lowest
     - Highest
     - Sigma
     - Limit
   * - 27 C, 1.7 V
     - -0.288
     - +0.475
     - 0.154
     - 2
   * - 27 C, 1.8 V
     - -0.242
     - +0.522
     - 0.154
     - 2
   * - 27 C, 1.9 V
     - -0.202
     - +0.562
     - 0.154
     - 2
   * - 0 C, 1.7 V
     - -1.505
     - -0.751
     - 0.152
     - 5
   * - 0 C, 1.9 V
     - -1.426
     - -0.671
     - 0.152
     - 5
   * - 70 C, 1.7 V
     - +1.999
     - +2.780
     - 0.157
     - 5
   * - 70 C, 1.9 V
     - +2.102
     - +2.883
     - 0.157
     - 5

Limits of the model
-------------------

The reset loop's G, k and zero are measured at the run's temperature only, so the yield's checks
at 0 and 70 C use those of 27 C. The whole reset loop moves the transimpedance at 10 kHz by less
than 0.01%, so its change with temperature is left out.

At ss, 0 C and -5 nA, H does not have the form k (1 + ωz/s): its gain dips near 40 Hz and settles
at 1/450 above 1 kHz, and the fit misses by 11.7 dB (h_fit_error_neg_db). The reducer's pmos
side is out of headroom there (Return path out of headroom at ss, 0 C and -5 nA), and the model's
high-pass at that point is not to be used. At the other points the fit is within 0.13 dB.

The model does not hold the reset loop cell's own capacitance at vint (tens of fF against Cd),
and its A2 fit misses the open-loop gain's ripple between 1 and 20 MHz by up to 0.5 dB, which
matters for the bandwidth and not at 10 kHz.
