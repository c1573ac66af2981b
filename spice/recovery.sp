.subckt recovery vint iin vref sum x pt nt vdd vss

* averager, a gm-c follower with its pole near 300 hz
xav_in1 av1 vint av_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_in2 vavg vavg av_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_ld1 av1 av1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_ld2 vavg av1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t1 av_tail nt avt1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight in series give i0/8
xav_t2 avt1 nt avt2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t3 avt2 nt avt3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t4 avt3 nt avt4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t5 avt4 nt avt5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t6 avt5 nt avt6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t7 avt6 nt avt7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xav_t8 avt7 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* two diode pairs in series each way. They carry only fA across a tone's half swing, and guide
* newton to vavg = vint from its zero first guess, where the channel had no operating point.
xav_g1 vint vint ag1 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xav_g2 ag1 ag1 vavg vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xav_g3 vavg vavg ag2 vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xav_g4 ag2 ag2 vint vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* newton's first guess, the idle state. Without it the channel's operating point fails from vavg = 0.
.nodeset v(vavg)={vdd/2} v(hold)=0 v(en)=0 v(en_n)={vdd} v(fade)=0 v(out_hi)=0 v(out_lo)=0 v(out_rh)=0 v(out_rl)=0
.nodeset v(dm1)={vdd} v(dm2)={vdd} v(dm3)=0 v(hi_n)={vdd} v(lo_n)={vdd} v(rh_n)={vdd} v(rl_n)={vdd}
xav_c vss vavg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 pF of gate

* window comparators, offset by a 2:5 load mirror, so each trips about nut*ln(2.5) off x
xhi_in1 hi_n vavg hi_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_in2 hi_d x hi_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_t hi_tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_d1 hi_d hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_d2 hi_d hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_m1 hi_n hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_m2 hi_n hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_m3 hi_n hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_m4 hi_n hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_m5 hi_n hi_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xlo_in1 lo_n x lo_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_in2 lo_d vavg lo_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_t lo_tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_d1 lo_d lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_d2 lo_d lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_m1 lo_n lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_m2 lo_n lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_m3 lo_n lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_m4 lo_n lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_m5 lo_n lo_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* the same window on vint itself, against vref. The path trips only when vint and its average
* are both out, so a tone never trips it and newton's zero guess on vavg cannot either.
xrh_in1 rh_n vint rh_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_in2 rh_d vref rh_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_t rh_tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_d1 rh_d rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_d2 rh_d rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_m1 rh_n rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_m2 rh_n rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_m3 rh_n rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_m4 rh_n rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_m5 rh_n rh_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xrl_in1 rl_n vref rl_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_in2 rl_d vint rl_tail vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_t rl_tail nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_d1 rl_d rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_d2 rl_d rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_m1 rl_n rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_m2 rl_n rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_m3 rl_n rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_m4 rl_n rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_m5 rl_n rl_d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gain stages, starved to two units up and one down
xhi_s hi_sp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_p out_hi hi_n hi_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xhi_n out_hi nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_s lo_sp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_p out_lo lo_n lo_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlo_n out_lo nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

xrh_s rh_sp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_p out_rh rh_n rh_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrh_k out_rh nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_s rl_sp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_p out_rl rl_n rl_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrl_k out_rl nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* release hold. Either side fills hold through its followers, and i0/16 drains it in about
* 4 ms, because the damper must keep working until the reset loop's own current error is a few pA.
* hold rests at vss, the state that gmin and a zero first guess also give.
xho_hi vdd out_hi ho_hi vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho_rh ho_hi out_rh hold vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho_lo vdd out_lo ho_lo vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho_rl ho_lo out_rl hold vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xho_s1 hold nt ho1 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sixteen in series give i0/16
xho_s2 ho1 nt ho2 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s3 ho2 nt ho3 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s4 ho3 nt ho4 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s5 ho4 nt ho5 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s6 ho5 nt ho6 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s7 ho6 nt ho7 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s8 ho7 nt ho8 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s9 ho8 nt ho9 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s10 ho9 nt ho10 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s11 ho10 nt ho11 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s12 ho11 nt ho12 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s13 ho12 nt ho13 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s14 ho13 nt ho14 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s15 ho14 nt ho15 vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_s16 ho15 nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xho_c vdd hold vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=10 m=9 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 7 pF of gate

* enable, from starved inverters
xenb_s enb_sp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenb_p en_n hold enb_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenb_n en_n hold enb_sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenb_k enb_sn nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_s en_sp pt vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_p en en_n en_sp vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_n en en_n en_sn vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen_k en_sn nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* damper and mover, one pair on vint itself. The window above decides when it runs, but its
* drive must not pass through the averager, because that delay makes the landing ring.
xdm_in1 dm1 vint dm_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_in2 dm2 x dm_tail vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_t dm_tail nt dm_t vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5.8 nA

* fade. The tail follows hold down exponentially once hold is below about 0.9 V, well before
* the switches open at about 0.45 V. The damper and mover outputs never match to a pA, so the
* damper's standing current at release must be scaled down with the tail, not cut.
xdm_fade dm_t fade vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm_ff vdd hold fade vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm_fk fade nt vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdm_ld1 dm1 dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_ld2 dm2 dm2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_fl dm3 dm2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_nd dm3 dm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* idle state. Every node of the pair is driven, because floating mirror gates behind
* gmin=1e-15 stopped newton on the channel's operating point.
xdm_off vdd en_n dm_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ takes the tail current and cuts off the pair
xdm_up1 dm1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_up2 dm2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdm_dn dm3 en_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* damper, i(vint side) - i(x side) into iin
xdp_src dp dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp_on iin en dp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off at newton's zero first guess, where dm1 turns the source full on
xdp_snk iin dm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* mover, the same current into h's summing node, so vh takes over what the damper carries
xmv_src mp dm1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv_on mv en mp vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmv_snk mv dm3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switches of the summing node. The sum switch has its well on x, and mv rests on x through an
* nmos while idle, so that sum sees no biased junction and no drain-source voltage. A pmos to x
* would short sum to x at newton's zero first guess, and the channel then had no operating point.
xsw_sum mv en_n sum x sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsw_x mv en_n x vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
cw_vavg vavg vss 10f
cw_hold hold vss 5f
cw_en en vss 5f
cw_en_n en_n vss 5f
cw_mv mv vss 5f
cw_dm1 dm1 vss 5f
cw_dm3 dm3 vss 5f
.ends recovery
