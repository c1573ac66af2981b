differentiator ac response at codes 0, 16 and 31
.include $ROOT/spice/differentiator.sp

vdd vdd 0 {vdd}
vref vcm 0 {vdd/2}
vbias vbs 0 {vdd}
ibias vbs ibias 10u

* integrator output stand-in
vsrc src 0 {vdd/2} ac 1
rsrc src vint 2k

vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

xdut vint out vcm d4 d3 d2 d1 d0 ibias 0 vdd 0 differentiator
cload out 0 5p

* replicas that give the ideal gain at this corner
xrdr rref 0 0 sky130_fd_pr__res_high_po w=1.41 l=107.2
iref 0 rref 1u
vcap ctop 0 {vdd/2} ac 1
vsense cbot 0 {vdd/2}
xbankr ctop cbot d4 d3 d2 d1 d0 vdd 0 cd_bank
vfb fbtop 0 0 ac 1
xcfdr fbbot fbtop sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38
vfbsense fbbot 0 0

.control
save out vint vcm vdd xdut.xamp.tail xdut.xamp.mirror xdut.xamp.stage1 rref vdd#branch vsense#branch vfbsense#branch
op
let vsup = v(vdd)
let rd = v(rref)/1u
set supply = "$&vsup"
set rdval = "$&rd"
let offset_mv = 1000*(v(out)-v(vcm))
let idd_ua = -1e6*i(vdd)
echo "rd_ohm = $&rd"
echo "out_offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"

* headroom of the tail and of the pair
let tail_vds = v(vdd) - v(xdut.xamp.tail)
let pair_vds_min = min(v(xdut.xamp.tail) - v(xdut.xamp.mirror), v(xdut.xamp.tail) - v(xdut.xamp.stage1))
echo "tail_vds = $&tail_vds"
echo "pair_vds_min = $&pair_vds_min"

foreach code 0 16 31
  let k = $code
  let b4 = floor(k/16)
  let b3 = floor(k/8) - 2*floor(k/16)
  let b2 = floor(k/4) - 2*floor(k/8)
  let b1 = floor(k/2) - 2*floor(k/4)
  let b0 = k - 2*floor(k/2)
  let lv4 = b4*$supply
  let lv3 = b3*$supply
  let lv2 = b2*$supply
  let lv1 = b1*$supply
  let lv0 = b0*$supply
  alter vd4 dc = lv4
  alter vd3 dc = lv3
  alter vd2 dc = lv2
  alter vd1 dc = lv1
  alter vd0 dc = lv0
  ac dec 40 1k 100Meg
  let gain = mag(v(out)/v(vint))
  let cd = mag(i(vsense))/(2*pi*frequency)
  let ideal = 2*pi*frequency*$rdval*cd
  let ratio = gain/ideal
  meas ac g10k find gain at=10k
  meas ac i10k find ideal at=10k
  meas ac cd10k find cd at=10k
  meas ac r10k find ratio at=10k
  let norm = ratio/r10k
  let f3db = 0
  meas ac f3db when norm=0.7071 fall=1
  let cd_pf = 1e12*cd10k
  let err_pct = 100*(g10k/i10k - 1)
  let f3 = f3db
  let peak_db = db(vecmax(norm))
  let cfd = mag(i(vfbsense))/(2*pi*frequency)
  let fpole = 1/(2*pi*$rdval*cfd[0])
  echo "cd_pf_c$code = $&cd_pf"
  echo "gain_10k_c$code = $&g10k"
  echo "ideal_10k_c$code = $&i10k"
  echo "gain_err_pct_c$code = $&err_pct"
  echo "f3db_hz_c$code = $&f3"
  echo "peak_db_c$code = $&peak_db"

end

echo "rd_cfd_pole_hz = $&fpole"
.endc
.end
