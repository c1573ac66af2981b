Input noise at 10 kHz
=====================

The channel's input noise is taken from .noise on the whole channel at 10 kHz
with 1 nA of DC input at the nominal code, and each device's contribution is
referred to iin through the channel's transimpedance. The deck is
bench/noise_terms.sp and its post script bench/noise_terms.py, which sums the
contributions in quadrature by block and prints a closure figure (the grouped sum
against the total) that must read 1. The figures below come from `signoff sim
signoff/cortia.toml noise_terms --corner tt,ss,ff` on commit c0c9686, with the integrator extracted and the other cells as schematics.

.. list-table:: Input-referred terms in fA/rtHz
   :header-rows: 1

   * - Group
     - Budget
     - tt, 27 C
     - ss, 0 C
     - ff, 70 C
   * - Rd
     - 20
     - 20.6
     - 18.7
     - 23.5
   * - A1
     - 5
     - 5.0
     - 4.1
     - 6.3
   * - A2
     - 13
     - 22.6
     - 17.6
     - 31.9
   * - reset path
     - 19, and 6 for H
     - 32.4
     - 31.4
     - 33.9
   * - references and bias
     - 5
     - 6.9
     - 5.3
     - 20.2
   * - other
     -
     - 0.1
     - 0.0
     - 1.1
   * - total
     - 32
     - 45.3
     - 41.1
     - 56.3

The groups follow the hierarchy: Rd is xdiff.xrd, A1 is everything in xint, A2
everything in xdiff.xamp, the reset path everything in xreset (H, its bias and
the return path), the references everything in xbias, and other is the Cd bank.
In that run ff at 70 C is the worst corner, at 56.3 fA/rtHz against the specification's 60.

Reset path
----------

The reset path is the largest term at every corner. One device dominates it, the
reducer's nmos output xreset.xret.xmn_out (w=1 l=2), with 26.7 fA/rtHz at tt and
27.5 fA/rtHz at ff and 70 C on commit 88c5d36, whose reset path is the present one. At ff its channel noise (the model's id generator)
gives 26.6 fA/rtHz and its flicker noise 7 fA/rtHz. The device carries the 1 nA
of input and its 0.25 nA standing current, whose shot noise alone is 20 fA/rtHz,
so the model puts it at about 1.8 times 2qI. The next devices are xmp_out
(5.6 fA/rtHz at ff), the transdiode xta (5.1), reset_bias's xmb_na (4.3) and
h_amp's loads (3.9 each).

The output devices cannot fall below the shot noise of the input current, and
the model gives xmn_out 1.5 to 1.8 times 2qI, so the 22 fA/rtHz line of the budget
is out of reach while one device returns the input current. The changes tried
on the reset path, three in all, are recorded in Reset path above its noise
budget.
