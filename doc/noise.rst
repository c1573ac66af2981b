Input noise at 10 kHz
=====================

The channel's input noise is taken from .noise on the whole channel at 10 kHz
with 1 nA of DC input at the nominal code, and each device's contribution is
referred to iin through the channel's transimpedance. The deck is
bench/noise_terms.sp and its post script bench/noise_terms.py, which sums the
contributions in quadrature by block and prints a closure figure (the grouped sum
against the total) that must read 1. The figures below come from `signoff sim
signoff/cortia.toml noise_terms --corner tt,ss,ff` on commit 88c5d36 (schematic).

.. list-table:: Input-referred terms in fA/rtHz
   :header-rows: 1

   * - Group
     - Budget
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - Rd
     - 20
     - 20.4
     - 18.5
     - 23.2
   * - A1
     - 5
     - 4.6
     - 3.8
     - 5.8
   * - A2
     - 13
     - 22.3
     - 17.4
     - 31.5
   * - reset path
     - 19, and 6 for H
     - 31.7
     - 30.9
     - 33.1
   * - references and bias
     - 5
     - 6.9
     - 5.1
     - 10.1
   * - other
     -
     - 0.1
     - 0.0
     - 1.1
   * - total
     - 32
     - 44.6
     - 40.4
     - 52.6

The groups follow the hierarchy: Rd is xdiff.xrd, A1 is everything in xint, A2
everything in xdiff.xamp, the reset path everything in xreset (H, its bias and
the return path), the references everything in xbias, and other is the Cd bank.
ff at 70 C is the worst corner, at 52.6 fA/rtHz against the specification's 60.

Reset path
----------

The reset path is the largest term at every corner. One device dominates it, the
reducer's nmos output xreset.xret.xmn_out (w=1 l=2), with 26.7 fA/rtHz at tt and
27.5 fA/rtHz at ff and 70 C. At ff its channel noise (the model's id generator)
gives 26.6 fA/rtHz and its flicker noise 7 fA/rtHz. The device carries the 1 nA
of input and its 0.25 nA standing current, whose shot noise alone is 20 fA/rtHz,
so the model puts it at about 1.8 times 2qI. The next devices are xmp_out
(5.6 fA/rtHz at ff), the transdiode xta (5.1), reset_bias's xmb_na (4.3) and
h_amp's loads (3.9 each).

The output devices cannot fall below the shot noise of the input current, so the
22 fA/rtHz line of the budget is reachable only with the excess removed. The
proposed change, in spice/reset_return.sp, is a smaller standing current in the
class-AB followers (it flows in both xmn_out and xmp_out and adds its own shot
noise), longer output and mirror units (for example w=2 l=8 for all 25 units of
each mirror, as separate instances) to remove the flicker part, and a check
that the longer units stay in weak inversion at 5 nA. This needs the reset loop's
own benches (reset_noise, reset_loop_pm) and is not made here.

A2
--

A2 is the second largest term and is 1.7 to 2.4 times its 13 fA/rtHz line. Its
input pair (xm2 19.6 and xm1 8.0 fA/rtHz at ff and 70 C), its mirror load (xm3
13.5, xm4 13.8) and its tail (xmt 8.3) lead, with the tail filter's
pseudo-resistors xmf1 and xmf2 at 6.7 each.

References and bias
-------------------

The references themselves are small. vcm's chain gives 2.2 fA/rtHz at ff and
70 C (xchain_cm8) and its driver 1.8 fA/rtHz (xsource_lift). The rest of the
group is the reference mirror xmn0 and xmn1 (4.5 fA/rtHz each at tt, 6.4 at ff),
whose flicker noise reaches the input through ib_int and A1's bias. Feeding
ib_int from a noiseless source in a copy of the tt run took the channel from
44.57 to 44.10 fA/rtHz, while the same for ib_reset (44.22) or ib_diff (44.54)
and a 1 nF capacitor on vcmi (44.55) changed little. Cutting this term needs a
filtered gate for xmp1, as A2 filters its own tail, or a quieter mirror, and is
not made yet, because a filtered gate is one more high-impedance node that must
be held at DC at every corner.
