Latch of the reset loop through R1
==================================

The channel had an operating point in which vint sat at the upper rail, the output of H at the lower one and the summing node of H far above x. The dcin testbench found it at -5 nA at tt and 70 C (`signoff sim signoff/cortia.toml dcin --corner tt`, commit 88c5d36, schematic) with vint at 1.73 V, vh at 0.07 V, sum at 1.60 V and iin pulled to ground. The earlier false points of mismatch sample 2 at tt and 70 C, of the noise testbench at ss and 70 C and of every testbench at ss and 0 C have the same signature.

R1 is a pfet whose gate vgr sits about 0.4 V below x, with its input terminal on vint. With vint at the rail its source-gate voltage is above 1 V, and it carried microamperes into the summing node, which forward-biased the junction of R1's drain to its n-well on x. The buffer that holds x at vref then sank that current through its pmos follower and the nmos side of the reducer, which pulled iin to ground and kept vint at the rail, so the state held itself.

R1's input is now the source of an nfet follower (xlim in h_net) whose gate sits one replica gate-source voltage above x (xclamp_replica, fed by a pt unit in reset_loop). It follows vint up to about 0.2 V above x, where R1 carries about 10 pA, the geometric mean of its idle current and the replica's. The few picoamperes that can then reach x are small against the transdiodes' current, so the return path can no longer reverse. With the clamp every channel testbench at tt, ss and ff at 0 and 70 C reached vint within 5 mV of vref (`signoff sim signoff/cortia.toml BENCH --corner CORNER --schematic` for ac, dcin, noise, stab, loop and tran, commit 8f65d93).

Newton alone still fails at some corners, because the summing node and the nanoampere lines of reset_bias sit behind TOhm. ngspice then runs gmin stepping, source stepping and finally a transient of 10 us, which leaves the references and the reset loop unsettled and vint some hundred millivolts off. Which of them succeeds moved with every change of the netlist or of the nodesets. Every testbench therefore checks vint after each operating point and repeats it with another gmin step factor (3, then 6) while vint is more than 50 mV from vref, and prints op_retries. The op rows still hold the final operating point to 50 mV.

The retries are not always enough. A trim run at ff and 27 C with the tt corner's mismatch samples, which no row names (`signoff sim signoff/cortia.toml trim --corner ff --at temp=27`, commit 1d2dce1, integrator and reset loop extracted), left vref collapsed after the last retry in sample 2, and the sample printed vint_offset_mv = 1000 with a trim error of 4.9%. The mismatch rows run at tt, where every sample held.
