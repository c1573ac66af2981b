set cell reset_loop
source layout/common.tcl
begin $cell

# h's summing node has its trunk between vss and vref, away from vint,
# because any capacitance from sum to vint adds to the 34 fF of c1.
# The driver's fb is held only through its series pfets, so its trunks have
# quiet neighbours: a logic edge next to fb would step the driver's offset.
channel {settle ho mid f_off f_on tapm fb vdd ibias ih pt nt p1 p2 p3 p4 vgr x clamp ga gb gnf gpf dn dp iin htail d1 d2 o1 vb vh vint vss sum vref vavg}

# 24:1 reducer, five rows of five units with the output unit in the middle
# and a shorted dummy at each end of a row
proc reducer {polarity rail diode} {
    set type [expr {$polarity eq "n" ? "nfet_01v8" : "pfet_01v8"}]
    set rows {}
    set unit 1
    for {set line 0} {$line < 5} {incr line} {
        set devices [list [list xdm${polarity}_${line}l $type 1 2 1 $rail $rail $rail]]
        for {set column 0} {$column < 5} {incr column} {
            if {$line == 2 && $column == 2} {
                lappend devices [list xm${polarity}_out $type 1 2 1 iin $rail $diode]
            } else {
                lappend devices [list xm$polarity$unit $type 1 2 1 $diode $rail $diode]
                incr unit
            }
        }
        lappend devices [list xdm${polarity}_${line}r $type 1 2 1 $rail $rail $rail]
        set tracks [expr {$line == 2 ? [list $rail $diode iin] : [list $rail $diode]}]
        lappend rows [list $devices $tracks [list $diode $rail] 0.6]
    }
    return $rows
}

# nmos in the substrate: bias mirrors, series sinks, amplifiers, transdiodes, reducer
set extents {}
lassign [region p vss 0.0 [concat {
    {{
        {xmb_ref nfet_01v8 5 2 1 ibias vss ibias}
        {xmb_amp nfet_01v8 2.5 2 1 ih vss ibias}
        {xmb_na nfet_01v8 0.5 20 1 pt vss ibias}
        {xmn_nt nfet_01v8 2 4 4 vss nt nt}
        {xsa nfet_01v8 2 4 1 p1 vss nt}
    } {vss ibias ih pt nt p1} {ibias nt}}
    {{
        {xsc nfet_01v8 2 4 8 p3 vss nt ends}
        {xsx nfet_01v8 2 4 4 vss x nt}
    } {vss p3 x} {nt}}
    {{
        {xse nfet_01v8 2 4 8 vgr vss nt ends}
        {xs_bot nfet_01v8 2 4 1 gpf vss nt}
    } {vss vgr gpf} {nt}}
    {{
        {xm_ld1 nfet_01v8 4 4 1 d1 vss d1}
        {xm_ld2 nfet_01v8 4 4 1 d2 vss d1}
        {xm_out nfet_01v8 8 2 1 ho vss d2}
        {xa_tail nfet_01v8 1.25 2 1 rtail vss ibias}
        {xa_in1 nfet_01v8 8 4 1 o1 rtail vref}
        {xa_in2 nfet_01v8 8 4 1 vb rtail x}
    } {vss d1 d2 ho rtail o1 vb} {vref x d1 d2 ibias}}
    {{
        {xta nfet_01v8_lvt 1 1 1 vh x ga}
        {xtb nfet_01v8_lvt 1 1 1 x vh gb}
        {xra nfet_01v8_lvt 1 1 4 vh ga ga}
        {xrb nfet_01v8_lvt 1 1 4 x gb gb}
        {xd_n nfet_01v8_lvt 2 1 1 vb gnf gnf}
        {xf_n nfet_01v8_lvt 2 1 1 x dp gnf}
    } {vss vh x ga gb vb gnf dp} {ga gb gnf}}
} [reducer n vss dn]]] top edge
lappend extents $top $edge

# pmos on vdd: nanoamp sources, h's bias and output, buffer loads, reducer
lassign [region n vdd [expr {$top + 2.0}] [concat {
    {{
        {xmp_na pfet_01v8 2 4 4 vdd pt pt}
        {xmp_nt pfet_01v8 2 4 4 vdd nt pt}
        {xsa_x pfet_01v8 2 4 1 x vdd pt}
        {xsb pfet_01v8 2 4 1 p2 vdd pt}
        {xsd pfet_01v8 2 4 1 p4 vdd pt}
    } {vdd pt nt x p2 p4} {pt}}
    {{
        {xsa_r pfet_01v8 2 4 4 vdd ga pt}
        {xsb_r pfet_01v8 2 4 4 vdd gb pt}
        {xs_top pfet_01v8 2 4 1 gnf vdd pt}
    } {vdd pt ga gb gnf} {pt}}
    {{
        {xm_ref pfet_01v8 2 1 1 ih vdd ih}
        {xm_tail pfet_01v8 4 1 1 htail vdd ih}
        {xm_src pfet_01v8 8 1 1 ho vdd ih}
        {xa_ld1 pfet_01v8 2 2 1 o1 vdd o1}
        {xa_ld2 pfet_01v8 2 2 1 vb vdd o1}
    } {vdd ih htail ho o1 vb} {ih o1}}
} [reducer p vdd dp]]] top edge
lappend extents $top $edge

# wells on x: the r1 gate's diode units, then r1, the settle switch's pfet
# on sum and the class-ab pmos follower. r1 has its own short row, so
# that its lim and sum tracks stay short, and so do the switch's.
lassign [region n x [expr {$top + 2.0}] {
    {{{xa pfet_01v8 2 2 16 x p1 p1}} {x p1} {p1}}
    {{
        {xr1 pfet_01v8 2 2 2 lim sum vgr}
        {xsf_sum pfet_01v8 0.42 0.15 1 sum mid f_off}
        {xf_p pfet_01v8_lvt 2 1 1 x dn gpf}
    } {x lim dn sum mid} {vgr gpf f_off f_on} 2.0}
}] top edge
lappend extents $top $edge

# nmos of r1's clamp and the averager, right above r1. The clamp row is
# short and lowest, so that lim reaches r1 over a few microns.
lassign [region p vss [expr {$top + 2.0}] {
    {{
        {xlim nfet_01v8 2 2 1 vavg lim clamp}
        {xclamp_replica nfet_01v8 2 2 1 clamp x clamp}
        {xclamp_return nfet_01v8 2 4 1 x vss nt}
    } {vss vavg clamp x lim} {clamp nt}}
    {{
        {xavg_in nfet_01v8 2 4 1 vavg_mirror vavg_tail vint}
        {xavg_fb nfet_01v8 2 4 1 vavg vavg_tail vavg}
        {xavg_tail nfet_01v8 1 20 1 vavg_tail vss nt}
    } {vss vavg_mirror vavg_tail vavg} {nt vint vavg}}
}] top edge
lappend extents $top $edge
jumper lim {xr1 xlim}

# the averager's mirror and the clamp source on vdd
lassign [region n vdd [expr {$top + 2.0}] {
    {{
        {xavg_diode pfet_01v8 2 4 1 vavg_mirror vdd vavg_mirror}
        {xavg_out pfet_01v8 2 4 1 vavg vdd vavg_mirror}
        {xclamp_source pfet_01v8 2 4 1 clamp vdd pt}
    } {vdd vavg_mirror vavg clamp} {vavg_mirror pt}}
}] top edge
lappend extents $top $edge
jumper vavg_mirror {xavg_in xavg_diode}

# h's input pair on its tail, in abba order
lassign [region n htail [expr {$top + 2.0}] {
    {{
        {xm_in1a pfet_01v8_lvt 5 1 1 d1 htail sum}
        {xm_in2a pfet_01v8_lvt 5 1 1 d2 htail vref}
        {xm_in2b pfet_01v8_lvt 5 1 1 d2 htail vref}
        {xm_in1b pfet_01v8_lvt 5 1 1 d1 htail sum}
    } {htail d1 d2} {sum vref}}
}] top edge
lappend extents $top $edge

# r1 gate chain: units b and c on p2, d and e on p4, the buffer's diode on vb
foreach {net line} {
    p2 {{{xb pfet_01v8 2 2 1 p2 vss p1} {xc pfet_01v8 2 2 8 p2 p3 p3}} {p2 vss p3} {p1 p3}}
    p4 {{{xd pfet_01v8 2 2 1 p4 vss p3} {xe pfet_01v8 2 2 8 p4 vgr vgr}} {p4 vss vgr} {p3 vgr}}
    vb {{{xd_p pfet_01v8_lvt 2 1 1 vb gpf gpf}} {vb gpf} {gpf}}
} {
    lassign [region n $net [expr {$top + 2.0}] [list $line]] top edge
    lappend extents $top $edge
}

# capacitors in a column right of the wells. Each plate reaches its trunk
# on metal4: the top plate from the left edge, the bottom plate from its
# strip on the right over the capacitor's upper edge.
proc route {net y x} {
    global trunk_x ends
    rect metal4 [expr {$trunk_x($net)-0.5}] [expr {$y-0.5}] $x [expr {$y+0.5}]
    via3 $trunk_x($net) $y
    lappend ends($net) $y
}
proc mim {name w x y top bottom} {
    generate $name $x $y cap_mim_m3_1 w $w l $w ccov +20
    set width [expr {$w + 1.86}]
    set above [expr {$y + $w + 0.4 + 1.0}]
    if {$top ne ""} {route $top [expr {$y + $w/2.0 + 0.2}] [expr {$x + 1.0}]}
    rect metal4 [expr {$x+$width-0.5}] [expr {$y+$w-0.1}] [expr {$x+$width-0.02}] [expr {$above+0.5}]
    route $bottom $above [expr {$x+$width-0.02}]
    return [expr {$above + 2.5}]
}
set cap_x [expr {[tcl::mathfunc::max {*}[lmap {t e} $extents {set e}]] + 6.0}]

# c1 over the wells, next to the sum and vint trunks, because on a long
# wire beside sum's the few fF of vint would add to its 34 fF
set c1_top [mim xc1 4.1 $row_x [expr {$top + 3.0}] sum vint]

# a capacitor larger than the generator draws (30 um at most) is a 2 by 2
# array of units of exactly its area. The generator joins the plates only
# within a column: a bar over the array joins the top plates, and a bar
# under it the bottom plates. The top plates of a column meet only in their
# middle, so the top plate's wire lands on a unit.
proc quad {name w x y top bottom} {
    generate $name $x $y cap_mim_m3_1 w $w l $w nx 2 ny 2
    set pitch [expr {$w + 3.06}]
    foreach left [list 0.395 [expr {0.395 + $pitch}]] {
        rect metal4 [expr {$x+$left}] [expr {$y+2*$w+2.0}] [expr {$x+$left+$w-0.39}] [expr {$y+2*$w+4.7}]
    }
    rect metal4 [expr {$x+0.395}] [expr {$y+2*$w+3.7}] [expr {$x+$pitch+$w+0.005}] [expr {$y+2*$w+4.7}]
    foreach strip [list [expr {$w+1.34}] [expr {$w+1.34+$pitch}]] {
        rect metal4 [expr {$x+$strip}] [expr {$y-1.5}] [expr {$x+$strip+0.52}] [expr {$y+1.0}]
    }
    route $bottom [expr {$y-1.0}] [expr {$x+$pitch+$w+1.86}]
    route $top [expr {$y+$pitch+$w/2.0-0.56}] [expr {$x+1.0}]
    return [expr {$y + 2*$w + 9.0}]
}

# c2, four 29 um units for the schematic's one 58 um device
set y [quad xc2 29 $cap_x 2.0 sum vh]

# h's miller capacitor, its top plate on rz, which stands to its left
generate xrz [expr {$cap_x-3.0}] [expr {$y-3.0}] res_high_po_0p35 w 0.35 l 20 guard 0
set rz_x [expr {$cap_x-3.0+0.175}]
stack $rz_x [expr {$y-2.0}]
route d2 [expr {$y-2.0}] [expr {$rz_x+0.3}]
stack $rz_x [expr {$y+20.0}]
rect metal4 [expr {$rz_x-0.3}] [expr {$y+19.5}] [expr {$cap_x+1.0}] [expr {$y+20.5}]
set y [mim xcc 22.4 $cap_x $y "" ho]

# the buffer's capacitor, and right of it the bypasses of its level-shift
# diodes. Their top plates take gnf and gpf on metal4 from above the row, over
# cb's vss wire, and their bottom plates take vb from below it.
set row_y $y
set y [mim xcb 22.4 $cap_x $row_y vb vss]
set above [expr {$row_y + 22.4 + 1.4}]
set left [expr {$cap_x + 22.4 + 1.86 + 1.2}]
foreach {name top level} {xcl_n gnf 1.4 xcl_p gpf 2.8} {
    generate $name $left $row_y cap_mim_m3_1 w 15.84 l 15.84 ccov +20
    set track [expr {$above + $level}]
    rect metal4 [expr {$left+0.5}] [expr {$row_y+7.92}] [expr {$left+1.5}] [expr {$track+0.5}]
    route $top $track [expr {$left+1.5}]
    set strip [expr {$left+15.84+1.34}]
    rect metal4 $strip [expr {$row_y-1.5}] [expr {$strip+0.52}] [expr {$row_y+1.0}]
    set right [expr {$left+15.84+1.86}]
    set left [expr {$right+1.2}]
}
route vb [expr {$row_y-1.0}] $right
set y [expr {$above + 2.8 + 2.5}]

# the averager's mos capacitor in a tap ring of its own above cb. Its row is
# drawn with the trunks hidden, so that its tracks stay inside the ring, and
# the ring and the gate track reach the trunks of vss and vavg on metal4.
set saved_row_x $row_x
set saved_trunks [array get trunk_x]
array unset trunk_x
set row_x [expr {$cap_x + 1.8}]
lassign [row [expr {$y + 1.8}] {{xavg_cap nfet_01v8 10 10 5 vss vss vavg}} {vss} {vavg}] top tracks end
array set trunk_x $saved_trunks
ring p $cap_x $y [expr {$end + 1.0}] [expr {$top + 1.1}]
set vss_y [dict get $tracks vss]
rect metal2 [expr {$cap_x + 0.1}] [expr {$vss_y - 0.2}] $row_x [expr {$vss_y + 0.2}]
via1 [expr {$cap_x + 0.3}] $vss_y
stack [expr {$cap_x + 3.0}] [expr {$y + 0.3}]
route vss [expr {$y + 0.3}] [expr {$cap_x + 3.0}]
set gate_y [dict get $lines(xavg_cap) vavg]
via2 $row_x $gate_y
square metal3 $row_x $gate_y 0.3
via3 $row_x $gate_y
square metal4 $row_x $gate_y 0.3
route vavg $gate_y $row_x
set row_x $saved_row_x

# the settle driver's high pass above the averager's capacitor
set island_y [quad xfb_cap 15.8 $cap_x [expr {$top + 4.0}] fb vh]

# settle control, switch and driver in an island above the high pass, right
# of every region that reaches its height. The island has a channel of its
# own, and each net that it shares with the cell joins its trunk on metal4.
set island_x 0.0
foreach {upper edge} $extents {
    if {$upper > $island_y} {set island_x [expr {max($island_x, $edge + 2.0)}]}
}
set main [list $trunk_nets [array get trunk_x] [array get taps] [array get ends] $ring_x $row_x]
array unset trunk_x
array unset taps
array unset ends
set shared {fb tapm vss vdd nt settle ibias vint vavg x vh ho mid f_off f_on}
channel [concat $shared {s_n s_p hold d_off d_en b_on b_off tail_gate load out in_tail fb_tail fb_r2}] $island_x

# nmos: the control logic, the switches and the driver's gate, then the
# driver's tails and pairs
lassign [region p vss $island_y {
    {{
        {xin_n nfet_01v8 0.42 0.15 1 s_n vss settle}
        {xbuf_n nfet_01v8 0.42 0.15 1 s_p vss s_n}
        {xhold_down nfet_01v8 0.42 0.15 1 hold hold_sink s_n}
        {xhold_sink nfet_01v8 2 4 1 hold_sink vss nt}
        {xhold_cap nfet_01v8 2 2 1 vss vss hold}
        {xdoff_n nfet_01v8 0.42 0.15 1 d_off vss hold}
        {xden_n nfet_01v8 0.42 0.15 1 d_en vss d_off}
        {xfoff_na nfet_01v8 0.84 0.15 1 f_off foff_mid s_p}
        {xfoff_nb nfet_01v8 0.84 0.15 1 foff_mid vss b_off}
        {xfon_n nfet_01v8 0.42 0.15 1 f_on vss f_off}
        {xbon_na nfet_01v8 0.42 0.15 1 b_on vss s_p}
        {xbon_nb nfet_01v8 0.42 0.15 1 b_on vss f_on}
        {xboff_n nfet_01v8 0.42 0.15 1 b_off vss b_on}
    } {vss s_n s_p hold hold_sink d_off d_en f_off foff_mid f_on b_on b_off}
      {settle s_n nt hold d_off s_p b_off f_off f_on b_on}}
    {{
        {xsb_n nfet_01v8 1 0.15 1 ho vh b_on}
        {xsf_n nfet_01v8 0.42 0.15 1 mid ho f_on}
        {xpark nfet_01v8 0.42 0.15 1 mid x b_on}
        {xavg_set_n nfet_01v8 0.42 0.15 1 vavg vint f_on}
        {xgate_n nfet_01v8 0.42 0.15 1 tail_gate ibias d_en}
        {xgate_off nfet_01v8 0.42 0.15 1 tail_gate vss d_off}
        {xout_n nfet_01v8 2 0.15 1 vh out d_en}
    } {vss ho vh mid x vavg vint tail_gate ibias out} {b_on f_on d_en d_off}}
    {{
        {xtail_in nfet_01v8 5 2 2 in_tail vss tail_gate}
        {xtail_fb nfet_01v8 5 2 1 fb_tail vss tail_gate}
        {xin_ref nfet_01v8 5 0.5 4 load in_tail tapm}
        {xin_sig nfet_01v8 5 0.5 4 out in_tail vint}
        {xfb_ref nfet_01v8_lvt 2 2 1 load fb_tail tapm}
        {xfb_sig nfet_01v8_lvt 2 2 1 out fb_tail fb}
    } {vss in_tail fb_tail load out} {tail_gate vint tapm fb}}
}] top

# pmos on vdd in the same order
lassign [region n vdd [expr {$top + 2.0}] {
    {{
        {xin_p pfet_01v8 0.84 0.15 1 s_n vdd settle}
        {xbuf_p pfet_01v8 0.84 0.15 1 s_p vdd s_n}
        {xhold_up pfet_01v8 0.84 0.15 1 hold vdd s_n}
        {xdoff_p pfet_01v8 0.84 0.15 1 d_off vdd hold}
        {xden_p pfet_01v8 0.84 0.15 1 d_en vdd d_off}
        {xfoff_pa pfet_01v8 0.84 0.15 1 f_off vdd s_p}
        {xfoff_pb pfet_01v8 0.84 0.15 1 f_off vdd b_off}
        {xfon_p pfet_01v8 0.84 0.15 1 f_on vdd f_off}
        {xbon_pa pfet_01v8 1.68 0.15 1 bon_mid vdd s_p}
        {xbon_pb pfet_01v8 1.68 0.15 1 b_on bon_mid f_on}
        {xboff_p pfet_01v8 0.84 0.15 1 b_off vdd b_on}
    } {vdd s_n s_p hold d_off d_en f_off f_on bon_mid b_on b_off}
      {settle s_n hold d_off s_p b_off f_off f_on b_on}}
    {{
        {xsb_p pfet_01v8 2 0.15 1 ho vh b_off}
        {xsf_p pfet_01v8 0.42 0.15 1 mid ho f_off}
        {xavg_set_p pfet_01v8 0.84 0.15 1 vavg vint f_off}
        {xgate_p pfet_01v8 0.42 0.15 1 tail_gate ibias d_off}
        {xout_p pfet_01v8 4 0.15 1 vh out d_off}
        {xpark_load pfet_01v8 0.42 0.15 1 load vdd d_en}
        {xpark_out pfet_01v8 0.42 0.15 1 out vdd d_en}
        {xpark_in pfet_01v8 0.42 0.15 1 in_tail vdd d_en}
        {xpark_fb pfet_01v8 0.42 0.15 1 fb_tail vdd d_en}
        {xload pfet_01v8 4 1 1 load vdd load}
        {xmirror pfet_01v8 4 1 1 out vdd load}
    } {vdd ho vh mid vavg vint tail_gate ibias out load in_tail fb_tail}
      {b_off f_off d_off d_en load}}
}] top

# the four series pfets from fb to the tap, two to a row, in a well on the tap
lassign [region n tapm [expr {$top + 2.0}] {
    {{{xfb_ra pfet_01v8 0.6 20 2 fb fb_r2 vss ends}} {tapm fb fb_r2} {vss}}
    {{{xfb_rb pfet_01v8 0.6 20 2 fb_r2 tapm vss ends}} {tapm fb_r2} {vss}}
}] island_top island_right

# the joins step up from the island's lower edge. vint joins above c1, so
# that its wire crosses no trunk of sum.
set joins {}
set y [expr {$island_y + 1.0}]
foreach net $shared {
    if {$net eq "vint"} {
        set at [expr {$c1_top - 1.0}]
    } else {
        set at $y
        set y [expr {$y + 1.2}]
    }
    lappend joins $net $at
    via3 $trunk_x($net) $at
    lappend ends($net) $at
}
set island_trunks [array get trunk_x]
trunks

# back to the cell's channel, and the joins on metal4
lassign $main trunk_nets saved_x saved_taps saved_ends ring_x row_x
array unset trunk_x
array unset taps
array unset ends
array set trunk_x $saved_x
array set taps $saved_taps
array set ends $saved_ends
array set island_trunk_x $island_trunks
foreach {net at} $joins {
    rect metal4 [expr {$trunk_x($net)-0.3}] [expr {$at-0.3}] [expr {$island_trunk_x($net)+0.3}] [expr {$at+0.3}]
    via3 $trunk_x($net) $at
    lappend ends($net) $at
}
puts "island from $island_x $island_y to $island_right $island_top, capacitor column at $cap_x"

trunks
ports {vint iin vref tapm ibias settle vdd vss}
finish $cell
