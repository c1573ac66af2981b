Operating point lost to the recovery path
=========================================

With the recovery path inside reset_loop, ngspice found no operating point of
the channel, and its transient fallback left vint 1.3 V off vref (tt, 27 C,
0 nA, schematic). Each cause was found by removing one part of the path at a
time.

- The pair's mirror gates and tail floated when the path was idle, behind
  gmin = 1e-15. Every node of the pair is now driven in the idle state: the
  tail current is steered to vdd and the mirror gates are pulled to their off
  rails.
- At Newton's zero first guess every pmos is on, so a pmos switch from the
  mover's node to x and the pmos switch to the summing node shorted sum to x,
  and the sources into iin and the mover node were fully on. The switch to x
  is now an nmos gated by en_n, and nmos pass devices gated by en sit in series
  with the two sources.
- The averager's output starts at 0 V in the first guess, which reads as vint
  0.9 V low. The hold node was changed to rest at vss, and the path trips only
  when vint itself is also outside the window against vref, but Newton still
  failed. Only a nodeset of vavg at vdd/2 brought the operating point back at
  0 nA, 27 C.

Open: the nodesets sit inside the recovery subcircuit, so they are lost when
reset_loop is extracted. With them, the channel's operating point still fails
at +5 and -5 nA at 0 C and at every input at 70 C (dcin and loop benches at tt),
so the recovery path is not instantiated in reset_loop yet.
