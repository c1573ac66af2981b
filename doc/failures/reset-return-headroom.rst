Return path out of headroom at ss, 0 C and -5 nA
================================================

In the sign-off run of commit 589743a the reset loop's phase margin at -5 nA was 51.1 deg at ss and 0 C, against 87 to 90 deg at every other corner, with the loop's crossover at 21 Hz in place of about 220 Hz. The row (45 deg) is met, but the design target of 55 deg is not.

At -5 nA the reducer's pmos side sources the input current, so its 24 diode units carry 120 nA. At ss, 1.7 V and 0 C their source-gate voltage is about 0.89 V, which puts dp at 0.81 V, below vref (0.85 V). The nmos follower xf_n that feeds dp from x then has no drain-source voltage left, the buffer's output vb runs to the rail, and x sits 38 mV below vref (loop testbench at ss, -5 nA, operating point of the extracted reset loop). H still holds vint at vref, but only with the return path near the end of its range, where its transconductance is about a tenth of its value.

The reducer's pmos units were tried as pfet_01v8_lvt, whose lower threshold leaves the follower its headroom. On the schematic the margin at -5 nA, ss and 0 C rose to 89.6 deg with the crossover back at 215 Hz (`signoff sim signoff/cortia.toml loop --corner ss --schematic`, commit 6f94f2f with only that change), but the input noise at ff and 70 C rose from 56.3 to 60.4 fA/rtHz (`... noise --corner ff --schematic`), above the specification's 60, so the change is not kept. A fix must lower the pmos side's gate voltage without adding to the reset path's noise, which the reducer already dominates (Input noise at 10 kHz).

Reducer units of the same aspect and four times the area (w=2 um, l=4 um) were tried next. On the schematic they gave 79.5 deg at -5 nA, ss and 0 C and 54.5 fA/rtHz at ff and 70 C, and the drawn reducer passed DRC and LVS with them, but with the reset loop extracted the whole sign-off run of commit d663c59 found the loop's margin at -5 nA at -33 deg at tt and 0 C and -1.5 deg at ss and 0 C, with the crossover at 15 and 34 Hz, so the change was reverted. The cause was not traced.
