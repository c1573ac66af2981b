cortia stab_buffer: loop gain of the reset loop's return buffer at 0, +5 and -5 nA
.include $ROOT/spice/cortia_channel.sp

* the reset loop's summing nodes sit behind TOhm, where the default gmin of 1 pS
* across a junction would move vint by volts
.option gmin=1e-15

vdd vdd 0 {vdd}
vsettle settle 0 0
iref vdd iref 10u

* dc input in units of 5 nA, set by alterparam below
.param dc_side=0
iin 0 iin dc {dc_side*5n}
cs iin 0 2p
cl out 0 5p
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0

* cortia_channel with the reset loop cell opened at the gate of the buffer's input device xa_in2,
* whose gate comes out on xg and the node that it senses on x. the injection sources are 0 V and 0 A.
xbias iref tapi tapm ib_int ib_diff ib_reset vdd 0 bias
xref tapi tapm settle vcmi vref vcm vdd 0 references
xint iin vint vcmi ib_int over vdd 0 integrator
xreset vint iin vref tapm ib_reset settle vdd 0 x xg reset_loop_open
xdiff vint out vcm d4 d3 d2 d1 d0 ib_diff settle vdd 0 differentiator
vinj_b x xg dc 0 ac 0
iinj_b 0 xg dc 0 ac 0

* wire loads of cortia_channel
cw1 vint 0 30f
cw2 iin 0 20f
cw3 out 0 20f

.nodeset v(vint)={vdd/2} v(vref)={vdd/2} v(vcm)={vdd/2} v(vcmi)={vdd/2-0.4} v(iin)={vdd/2-0.4}
.nodeset v(out)={vdd/2} v(ib_int)=0.72 v(ib_diff)=0.67 v(ib_reset)=0.63

.control
* each dc input: voltage injected, then current injected, then
* t = (tv ti - 1)/(tv + ti + 2) with tv = -v(a)/v(b) and ti = i_a/i_b.
* a side whose loop gain never reaches 1 has no crossover and prints no margin,
* because a failed meas would keep the last side's value
let pm = vector(3)
let fc = vector(3)
let peak = vector(3)
let offset = vector(3)
let error = vector(3)
let side = 0
set retries = 0
foreach dc 0 1 -1
  alterparam dc_side = $dc
  reset

  * a failed gmin stepping ends in ngspice's transient op, which leaves the slow nodes unsettled,
  * so the stepping is retried with other step factors when vint is found off vref or vref off
  * vdd/2, the finer ones last, which at ff and 70 C were the only ones to find the zero-input point
  op
  let err = (v(vint) - v(vref))*1000
  foreach factor 3 6 1.5 1.2
    if abs(err) gt 50 or abs(v(vref) - v(vdd)/2) gt 0.05
      let retried = $retries + 1
      set retries = "$&retried"
      option gminfactor=$factor
      op
      let err = (v(vint) - v(vref))*1000
    end
  end
  let error[side] = err
  let offset[side] = abs(err)
  if abs(v(vref) - v(vdd)/2) gt 0.05
    let offset[side] = 1000
  end

  alter @vinj_b[acmag] = 1
  ac dec 20 10 1g
  let tv = -v(x)/v(xg)
  set tv_plot = $curplot
  alter @vinj_b[acmag] = 0
  alter @iinj_b[acmag] = 1
  ac dec 20 10 1g
  let ti = -i(vinj_b)/(1 + i(vinj_b))
  let t = ({$tv_plot}.tv*ti - 1)/({$tv_plot}.tv + ti + 2)
  let tmag = mag(t)
  let tphase = cph(t)*180/pi
  let peak[side] = vecmax(tmag)
  if vecmax(tmag) gt 1
    meas ac fc_cross when tmag=1 fall=1
    meas ac phase_cross find tphase at=fc_cross
    let margin = 180 + phase_cross
    let pm[side] = margin - 360*floor((margin + 180)/360)
    let fc[side] = fc_cross/1e3
  end
  alter @iinj_b[acmag] = 0
  let side = side + 1
end

let offset_worst = max(max(offset[0], offset[1]), offset[2])
echo "buffer_op_retries = $retries"
let value = error[0]
echo "buffer_vint_err_mv = $&value"
let value = error[1]
echo "buffer_vint_err_pos_mv = $&value"
let value = error[2]
echo "buffer_vint_err_neg_mv = $&value"
let value = peak[0]
echo "buffer_peak_gain = $&value"
let value = peak[1]
echo "buffer_peak_gain_pos = $&value"
let value = peak[2]
echo "buffer_peak_gain_neg = $&value"
if peak[0] gt 1
  let value = pm[0]
  echo "pm_buffer_deg = $&value"
  let value = fc[0]
  echo "fc_buffer_khz = $&value"
end
if peak[1] gt 1
  let value = pm[1]
  echo "pm_buffer_pos_deg = $&value"
  let value = fc[1]
  echo "fc_buffer_pos_khz = $&value"
end
if peak[2] gt 1
  let value = pm[2]
  echo "pm_buffer_neg_deg = $&value"
  let value = fc[2]
  echo "fc_buffer_neg_khz = $&value"
end
if peak[1] gt 1 and peak[2] gt 1
  let value = min(pm[1], pm[2])
  echo "pm_buffer_5n_deg = $&value"
end
echo "vint_offset_mv = $&offset_worst"
.endc
.end
