set cell integrator
source layout/common.tcl
begin $cell

# one vertical metal3 trunk per net in the channel on the left
channel {vss ibias fold1 fold2 pbias pcas ncas mirror vint tail iin vcmi vdd over}

# fold sinks, four rows of two halves in alternating order.
# a tap strip runs between rows, so that no diffusion lies 15 um from a tap.
set ring_bottom 0.0
set nmos_right 206.0
set y [expr {$ring_bottom + 1.6}]
set sink {nfet_01v8 16 8 11}
foreach name {s0 s1 s2 s3} order {{1 2} {2 1} {1 2} {2 1}} {
    set devices {}
    foreach side $order half {a b} {
        lappend devices [concat xsink${side}_$name$half $sink fold$side vss ibias]
    }
    lassign [row $y $devices {vss fold1 fold2} {ibias}] top tracks
    via1 [expr {$ring_x+0.3}] [dict get $tracks vss]
    tap p $ring_x [expr {$top+0.5}] $nmos_right [expr {$top+1.1}]
    set y [expr {$top + 1.9}]
}

# bias references and nmos cascodes
lassign [row $y {
    {xmn_ref nfet_01v8 16 8 1 ibias vss ibias}
    {xmn_pref nfet_01v8 16 8 1 pbias vss ibias}
    {xmn_pcas nfet_01v8 16 8 1 pcas vss ibias}
    {xmn_casc1 nfet_01v8_lvt 10 0.5 8 mirror fold1 ncas}
    {xmn_casc2 nfet_01v8_lvt 10 0.5 8 vint fold2 ncas}
    {xmn_ncas nfet_01v8_lvt 1 2.2 1 ncas vss ncas}
} {vss ibias pbias pcas ncas mirror fold1 vint fold2} {ibias ncas}] top tracks
via1 [expr {$ring_x+0.3}] [dict get $tracks vss]
set nmos_top [expr {$top + 1.0}]
ring p $ring_x $ring_bottom $nmos_right $nmos_top

# input pair in two rows, ABBA over BAAB, with a dummy at each end of a row.
# the dummies and the pair's n-well sit on tail.
set pair_well [expr {$nmos_top + 1.0}]
set pair_ring [expr {$pair_well + 0.4}]
set y [expr {$pair_ring + 0.6 + 1.2}]
set input(a) {pfet_01v8_lvt 20 0.4 2 fold1 tail vcmi}
set input(b) {pfet_01v8_lvt 20 0.4 2 fold2 tail iin}
set dummy {pfet_01v8_lvt 20 0.4 2 tail tail tail}
set pair_right 78.0
foreach line {0 1} pattern {abba baab} {
    set devices [list [concat xdummy${line}l $dummy]]
    set count(a) 0
    set count(b) 0
    for {set group 0} {$group < 5} {incr group} {
        foreach side [split $pattern {}] {
            set device [expr {$side eq "a" ? "xmp_in1" : "xmp_in2"}]
            lappend devices [concat ${device}_$line$count($side) $input($side)]
            incr count($side)
        }
    }
    lappend devices [concat xdummy${line}r $dummy]
    lassign [row $y $devices {tail fold1 fold2} {vcmi iin tail} 0.37] top tracks
    via1 [expr {$ring_x+0.3}] [dict get $tracks tail]
    if {$line == 0} {
        tap n $ring_x [expr {$top+0.5}] $pair_right [expr {$top+1.1}]
        set y [expr {$top + 1.9}]
    } else {
        set pair_top [expr {$top + 1.0}]
    }
}
ring n $ring_x $pair_ring $pair_right [expr {$pair_top + 0.6}]
rect nwell [expr {$ring_x-0.4}] $pair_well [expr {$pair_right+0.4}] [expr {$pair_top+1.0}]

# tail, bias diodes and the pmos cascode mirror, in the vdd well
set vdd_well [expr {$pair_top + 1.0 + 2.0}]
set vdd_ring [expr {$vdd_well + 0.4}]
set y [expr {$vdd_ring + 0.6 + 1.2}]
set devices {}
foreach part {0 1 2 3 4} {
    lappend devices [list xmp_tail_$part pfet_01v8 6 1 14 tail vdd pbias]
}
lappend devices \
    {xmp_pref pfet_01v8 6 1 1 pbias vdd pbias} \
    {xmp_ncas pfet_01v8 6 1 1 ncas vdd pbias} \
    {xmp_pcas pfet_01v8 2 1 1 pcas vdd pcas} \
    {xmp_top1 pfet_01v8 10 1 10 top1 vdd mirror} \
    {xmp_casc1 pfet_01v8 10 0.5 6 mirror top1 pcas} \
    {xmp_casc2 pfet_01v8 10 0.5 6 vint top2 pcas} \
    {xmp_top2 pfet_01v8 10 1 10 top2 vdd mirror}
lassign [row $y $devices {vdd tail pbias ncas pcas mirror top1 vint top2} {pbias pcas mirror} 0.6] top tracks
via1 [expr {$ring_x+0.3}] [dict get $tracks vdd]
set vdd_top [expr {$top + 0.2}]
set vdd_right 168.0
ring n $ring_x $vdd_ring $vdd_right [expr {$vdd_top + 0.6}]
rect nwell [expr {$ring_x-0.4}] $vdd_well [expr {$vdd_right+0.4}] [expr {$vdd_top+1.0}]

# ci beside the pair, top plate on iin, so that the bottom plate's
# parasitic to the substrate loads vint. Both plates come out on metal4:
# the top plate reaches the iin trunk from the left edge, the bottom plate
# the vint trunk from its strip on the right over the capacitor.
set cap_x 96.0
set cap_y [expr {$pair_ring + 10.0}]
box values [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xci w 15.65 l 15.65 ccov +20
set plate_y [expr {$cap_y + 8.025}]
rect metal4 [expr {$trunk_x(iin)-0.5}] [expr {$plate_y-0.5}] [expr {$cap_x+1.0}] [expr {$plate_y+0.5}]
lappend ends(iin) $plate_y
set bottom_y [expr {$cap_y + 18.0}]
rect metal4 [expr {$cap_x+17.01}] [expr {$cap_y+15.5}] [expr {$cap_x+17.49}] [expr {$bottom_y+0.5}]
rect metal4 [expr {$trunk_x(vint)-0.5}] [expr {$bottom_y-0.5}] [expr {$cap_x+17.49}] [expr {$bottom_y+0.5}]
lappend ends(vint) $bottom_y
foreach net {iin vint} yy [list $plate_y $bottom_y] {via3 $trunk_x($net) $yy}

# overload comparator right of ci, its sense pair at the bottom
set over_x [expr {$cap_x + 20.0}]
set over_y [expr {$nmos_top + 1.0}]
set pins [subcell overload xover $over_x $over_y]
select cell xover
set over_top [expr {[lindex [box values] 3]/200.0}]
select clear

# iin drops from the top plate's wire beside ci, runs under ci and rises to
# the sense pair's gate track. It crosses only the sense pair's own tracks.
lassign [dict get $pins iin] x1 y1 x2 y2
set sense_x [expr {($x1+$x2)/2.0}]
set sense_y [expr {$y1 + 0.5}]
set drop_x [expr {$cap_x - 1.0}]
set under_y [expr {$over_y + 1.0}]
rect metal4 [expr {$drop_x-0.3}] $under_y [expr {$drop_x+0.3}] [expr {$plate_y+0.5}]
rect metal4 [expr {$drop_x-0.3}] [expr {$under_y-0.3}] [expr {$sense_x+0.3}] [expr {$under_y+0.3}]
rect metal4 [expr {$sense_x-0.3}] [expr {$under_y-0.3}] [expr {$sense_x+0.3}] [expr {$sense_y+0.3}]
via3 $sense_x $sense_y

# the other ports leave the comparator's upper edge and reach their trunks
# on metal4 between the pair and the pmos row. The wires step up in the
# order that the trunks have in both channels, so that none of them crosses
# the trunk of another port, and over is the highest, farthest from the
# pair's iin tracks.
set y [expr {$pair_top - 0.5}]
foreach net {vcmi ibias vss vdd over} {
    lassign [dict get $pins $net] x1 y1 x2 y2
    set x [expr {($x1+$x2)/2.0}]
    rect metal3 [expr {$x-0.3}] [expr {$over_top-0.5}] [expr {$x+0.3}] [expr {$y+0.5}]
    rect metal4 [expr {$trunk_x($net)-0.5}] [expr {$y-0.3}] [expr {$x+0.5}] [expr {$y+0.3}]
    via3 $x $y
    via3 $trunk_x($net) $y
    lappend ends($net) $y
    set y [expr {$y + 1.2}]
}

trunks
ports {iin vint vcmi ibias over vdd vss}
finish $cell
