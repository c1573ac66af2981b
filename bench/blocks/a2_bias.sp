a2 bias: tail and output stage currents, gm1, and the settle bypass of pquiet
.include $ROOT/spice/differentiator.sp

.option gmin=1e-15

* the shifts are microvolts on femtosiemens, far below the default tolerances
.option reltol=1e-6 vntol=1e-9

vdd vdd 0 {vdd}
vsettle settle 0 0
vcm vcm 0 {vdd/2}
vbias vbs 0 {vdd}
ibias vbs ibias 10u

* follower at vcm
xamp out vcm out ibias settle vdd 0 a2_opamp
cl out 0 5p

* probe on pquiet for its admittance in settle
iprobe 0 xamp.pquiet dc 0 ac 0

* the same bias filter without its switch, to show what the switch leaks when off
xbmf1 bpmid bpmid xamp.pbias xamp.pbias sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbmf2 bpmid bpmid bare_pquiet bare_pquiet sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbcf bare_pquiet vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xbcfm vdd bare_pquiet vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=8 m=24 ad=1.45 as=1.45 pd=10.58 ps=10.58

* copy of the switch, off, with its pquiet side held at pbias and then 1 mV either side of it
xls lk vdd xamp.pbias xamp.pbias sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
vlk lk xamp.pbias dc 0

.nodeset v(xamp.pquiet)={vdd-0.75} v(bare_pquiet)={vdd-0.75} v(xamp.pbias)={vdd-0.75}

.control
* a failed gmin stepping ends in ngspice's transient op, which leaves pquiet where it started,
* so the stepping is retried with other step factors when pquiet is found off pbias
op
if abs(v(xamp.pquiet) - v(xamp.pbias)) gt 0.05
  option gminfactor=3
  op
end
if abs(v(xamp.pquiet) - v(xamp.pbias)) gt 0.05
  option gminfactor=6
  op
end
set supply = "$&v(vdd)"
let tail_ua = (@m.xamp.xmt1.msky130_fd_pr__pfet_01v8[id]+@m.xamp.xmt2.msky130_fd_pr__pfet_01v8[id]+@m.xamp.xmt3.msky130_fd_pr__pfet_01v8[id]+@m.xamp.xmt4.msky130_fd_pr__pfet_01v8[id]+@m.xamp.xmt5.msky130_fd_pr__pfet_01v8[id]+@m.xamp.xmt6.msky130_fd_pr__pfet_01v8[id]+@m.xamp.xmt7.msky130_fd_pr__pfet_01v8[id])*1e6
let diode_ua = @m.xamp.xmb2.msky130_fd_pr__pfet_01v8[id]*1e6
let stage2_ua = @m.xamp.xm7.msky130_fd_pr__pfet_01v8[id]*1e6
let gm1_ms = @m.xamp.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let tail_vsd = v(vdd) - v(xamp.tail)
echo "tail_ua = $&tail_ua"
echo "tail_diode_ua = $&diode_ua"
echo "stage2_ua = $&stage2_ua"
echo "gm1_ms = $&gm1_ms"
echo "tail_vsd_v = $&tail_vsd"
let tail_gm_ms = (@m.xamp.xmt1.msky130_fd_pr__pfet_01v8[gm]+@m.xamp.xmt2.msky130_fd_pr__pfet_01v8[gm]+@m.xamp.xmt3.msky130_fd_pr__pfet_01v8[gm]+@m.xamp.xmt4.msky130_fd_pr__pfet_01v8[gm]+@m.xamp.xmt5.msky130_fd_pr__pfet_01v8[gm]+@m.xamp.xmt6.msky130_fd_pr__pfet_01v8[gm]+@m.xamp.xmt7.msky130_fd_pr__pfet_01v8[gm])*1e3
let tail_gds_us = (@m.xamp.xmt1.msky130_fd_pr__pfet_01v8[gds]+@m.xamp.xmt2.msky130_fd_pr__pfet_01v8[gds]+@m.xamp.xmt3.msky130_fd_pr__pfet_01v8[gds]+@m.xamp.xmt4.msky130_fd_pr__pfet_01v8[gds]+@m.xamp.xmt5.msky130_fd_pr__pfet_01v8[gds]+@m.xamp.xmt6.msky130_fd_pr__pfet_01v8[gds]+@m.xamp.xmt7.msky130_fd_pr__pfet_01v8[gds])*1e6
echo "tail_gm_ms = $&tail_gm_ms"
echo "tail_gds_us = $&tail_gds_us"
let pquiet_offset = (v(xamp.pquiet) - v(xamp.pbias))*1e6
let pquiet_shift = (v(xamp.pquiet) - v(bare_pquiet))*1e6
echo "pquiet_offset_uv = $&pquiet_offset"
echo "pquiet_shift_op_uv = $&pquiet_shift"
let leak = abs(@m.xls.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xls.msky130_fd_pr__pfet_01v8_lvt[ibd])
set leak0 = "$&leak"

alter @iprobe[acmag]=1
ac lin 1 1m 1m
let g = 1e12/mag(v(xamp.pquiet))
echo "pquiet_g_ps = $&g"
set pquiet_g = "$&g"
alter @iprobe[acmag]=0

* leakage of the switch when off, from its drain and junction currents: at pbias, turned into
* pquiet's shift through the pair's conductance, and at +-1 mV, averaged, against the pair's current
let shift = $leak0/$pquiet_g*1e18
echo "pquiet_shift_uv = $&shift"
alter vlk dc = 1m
op
let leak = abs(@m.xls.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xls.msky130_fd_pr__pfet_01v8_lvt[ibd])
set up = "$&leak"
alter vlk dc = -1m
op
let ratio = ($up + abs(@m.xls.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xls.msky130_fd_pr__pfet_01v8_lvt[ibd]))/2/1m/$pquiet_g*1e14
echo "pquiet_off_ratio_pct = $&ratio"
alter vlk dc = 0

* settle: time constant of pquiet at pbias, from its admittance at 1 kHz
alter vsettle dc = $supply
op
let pquiet_on = (v(xamp.pquiet) - v(xamp.pbias))*1e6
echo "pquiet_settle_offset_uv = $&pquiet_on"
alter @iprobe[acmag]=1
ac lin 1 1k 1k
let y = 1/v(xamp.pquiet)
let tau = imag(y)/(2*pi*1e3*real(y))*1e6
echo "pquiet_tau_us = $&tau"
.endc
.end
