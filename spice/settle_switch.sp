.subckt settle_switch ho vh sum x f_on f_off b_on b_off vdd vss

* h's output to c2's far plate, closed outside settle
xsb_n ho b_on vh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb_p ho b_off vh vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* h's output to the summing node in settle, a t-switch whose middle is parked on x
xsf_n mid f_on ho vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsf_p mid f_off ho vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the only device on sum, a pfet in a well on x, minimum size for its release charge
xsf_sum sum f_off mid x sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the park follows b_on, so it closes only after the follower switch has opened
xpark mid b_on x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends settle_switch
