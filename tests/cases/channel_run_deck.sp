channel_run case: a deck that defines a cell of its own, which the run's netlist replaces
.subckt bias iref tapi tapm ib_int ib_diff ib_reset vdd vss
r1 iref vss 1k
.ends bias
.subckt helper a b
r1 a b 1k
.ends helper
x1 1 0 helper
.end
