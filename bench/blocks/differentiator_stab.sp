differentiator loop gain at codes 0 and 31
.include $ROOT/spice/differentiator.sp

vdd vdd 0 {vdd}
vref vcm 0 {vdd/2}
vbias vbs 0 {vdd}
ibias vbs ibias 10u

* integrator output stand-in, swept from stiff to 2 kohm
vsrc src 0 {vdd/2}
rsrc src vint 2k

vd4 d4 0 0
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* differentiator opened at the op-amp output
xbank vint sum d4 d3 d2 d1 d0 vdd 0 cd_bank
xamp sum vcm a ibias 0 vdd 0 a2_opamp
xrd sum b 0 sky130_fd_pr__res_high_po w=1.41 l=107.2
xcfd sum b sky130_fd_pr__cap_mim_m3_1 w=41.38 l=41.38
cws sum 0 20f
cload b 0 5p

vinj a b dc 0 ac 1
iinj 0 b dc 0 ac 0

.control
save a b vinj#branch vdd
op
let vsup = v(vdd)
set supply = "$&vsup"
setplot const
let pm_worst = 180
let fc_worst = 1e12
let gm_worst = 1000

foreach rout 1 2000
  alter rsrc resistance = $rout
  foreach code 0 31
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

    alter vinj acmag = 1
    alter iinj acmag = 0
    ac dec 40 10k 1G
    set vplot = $curplot
    alter vinj acmag = 0
    alter iinj acmag = 1
    ac dec 40 10k 1G
    set iplot = $curplot

* ti = i_a/i_b with both currents leaving b. the minus sign often quoted here overstates
* the margin of this loop by 7 to 10 degrees
    let tv = -{$vplot}.v(a)/{$vplot}.v(b)
    let ia = -{$iplot}.vinj#branch
    let ib = 1 - ia
    let ti = ia/ib
    let t = (tv*ti - 1)/(tv + ti + 2)
    let tmag = mag(t)
    let tph = 180/pi*cph(t)
* a missed unity crossing leaves defaults that read as a failure. without a -180 degree
* crossing below 1 GHz the gain margin is quoted at 1 GHz, a lower bound
    let fc = 0
    let phc = -180
    let f180 = 0
    let t180 = tmag[length(tmag) - 1]
    meas ac fc when tmag=1 fall=1
    meas ac phc find tph at=fc
    if vecmin(tph) < -180
      meas ac f180 when tph=-180 fall=1
      meas ac t180 find tmag at=f180
    end
    let pm = 180 + phc
    let gm = -db(t180)
    let t_dc = tmag[0]
    echo "pm_deg_c{$code}_r{$rout} = $&pm"
    echo "fc_hz_c{$code}_r{$rout} = $&fc"
    echo "gm_db_c{$code}_r{$rout} = $&gm"
    echo "t_10k_c{$code}_r{$rout} = $&t_dc"
    set pmval = "$&pm"
    set fcval = "$&fc"
    set gmval = "$&gm"
    setplot const
    if $pmval < pm_worst
      let pm_worst = $pmval
    end
    if $fcval < fc_worst
      let fc_worst = $fcval
    end
    if $gmval < gm_worst
      let gm_worst = $gmval
    end
  end
end

echo "pm_diff_deg = $&pm_worst"
echo "fc_diff_hz = $&fc_worst"
echo "gm_diff_db = $&gm_worst"
.endc
.end
