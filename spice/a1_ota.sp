.subckt a1_ota inn inp out ibias vdd vss

* bias reference, l=8 like the sinks so the 44:1 ratio holds
xmn_ref ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_pref pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmn_pcas pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 6 um unit of the tail, 10 ua each
xmp_pref pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmp_ncas ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* cascode bias diodes
* long lvt diode keeps the fold sinks about 0.12 v above their vdsat, so mismatch cannot push them into triode
xmn_ncas ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2.2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak diode leaves about 0.2 v across the top mirror
xmp_pcas pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail, 70 units of xmp_pref for 0.69 ma and gm near 4.9 ms in each input device
xmp_tail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=420 l=1 nf=70 ad=60.9 as=62.64 pd=440.3 ps=452.88

* input pair
* lvt because pfet_01v8 needs about 1.1 v of vsg and leaves the tail no room at a 0.5 v common mode
* wide for gm/id near 15 and 320 um2 each for flicker, while cgg stays near 0.8 pf
xmp_in1 fold1 inp tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.4 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18
xmp_in2 fold2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=800 l=0.4 nf=40 ad=116 as=121.8 pd=811.6 ps=852.18

* fold sinks, 44 units of xmn_ref, leaving 85 ua for each cascode branch
* their gm is close to the pair's, so l=8 and 5600 um2 each keep their flicker below the pair's
xmn_sink1 fold1 ibias vss vss sky130_fd_pr__nfet_01v8 w=704 l=8 nf=44 ad=102.08 as=106.72 pd=716.76 ps=749.34
xmn_sink2 fold2 ibias vss vss sky130_fd_pr__nfet_01v8 w=704 l=8 nf=44 ad=102.08 as=106.72 pd=716.76 ps=749.34

* nmos cascodes
* lvt in weak inversion, so the fold current goes into the cascode and not into the pair's gds
xmn_casc1 mirror ncas fold1 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
xmn_casc2 out ncas fold2 vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9

* wide-swing pmos mirror
* vdsat near 0.15 v in both levels keeps out up to 1.3 v at vdd=1.7 v
xmp_casc1 mirror pcas top1 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmp_casc2 out pcas top2 vdd sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xmp_top1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48
xmp_top2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.48

.ends a1_ota
