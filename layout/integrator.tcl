set cell integrator
set build build/layout/$cell
file mkdir $build
foreach old [glob -nocomplain $build/*.mag $build.gds] {file delete $old}
cd $build
drc off
units internal
snap internal
box values 0 0 0 0
load $cell
catch {cellname delete (UNNAMED)}

# geometry, in um on the 5 nm grid
proc grid {v} {return [expr {round($v*200)}]}
proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}
proc square {layer x y half} {
    rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}]
}
proc via1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    square via1 $x $y 0.13
}
proc via2 {x y} {square via2 $x $y 0.14}
proc via3 {x y} {square via3 $x $y 0.16}

# tap strips and rings, 0.6 um wide, contacted up to metal1
proc tap {type a b c d} {
    rect ${type}sd $a $b $c $d
    rect locali $a $b $c $d
    rect metal1 [expr {$a+0.05}] [expr {$b+0.05}] [expr {$c-0.05}] [expr {$d-0.05}]
    if {$c - $a > $d - $b} {
        set y [expr {($b+$d)/2.0}]
        set contact [list [expr {$a+0.3}] [expr {$y-0.085}] [expr {$c-0.3}] [expr {$y+0.085}]]
    } else {
        set x [expr {($a+$c)/2.0}]
        set contact [list [expr {$x-0.085}] [expr {$b+0.3}] [expr {$x+0.085}] [expr {$d-0.3}]]
    }
    rect ${type}sc {*}$contact
    rect mcon {*}$contact
}
proc ring {type x1 y1 x2 y2} {
    tap $type $x1 $y1 $x2 [expr {$y1+0.6}]
    tap $type $x1 [expr {$y2-0.6}] $x2 $y2
    tap $type $x1 $y1 [expr {$x1+0.6}] $y2
    tap $type [expr {$x2-0.6}] $y1 $x2 $y2
}

# one vertical metal3 trunk per net in the channel on the left
set trunk_pitch 1.2
set trunk_nets {vss ibias fold1 fold2 pbias pcas ncas mirror vint tail iin vcmi vdd}
set i 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {0.8 + $i*$trunk_pitch}]
    set taps($net) {}
    set ends($net) {}
    incr i
}
set ring_x [expr {0.8 + $i*$trunk_pitch + 0.6}]
set row_x [expr {$ring_x + 1.8}]

# a generated device has its bounding box's lower left corner at the box.
# with topc 1 botc 0 and guard 0 its offsets from that box are fixed:
# nfet 0.13 um of poly below the diffusion and 0.44 above, pfet 0.31 and
# 0.5 of n-well, which also overhangs the diffusion by 0.18 at the sides.
proc device {name type w l nf x ytop} {
    set pmos [string match p* $type]
    set edge [expr {$pmos ? 0.18 : 0.0}]
    set height [expr {$w + ($pmos ? 0.81 : 0.57)}]
    set pitch [expr {$l + 0.29}]
    set width [expr {$nf*$pitch + 0.29 + 2*$edge}]
    box values [grid $x] [grid [expr {$ytop-$height}]] [grid $x] [grid [expr {$ytop-$height}]]
    magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf \
        guard 0 topc 1 botc 0 full_metal 1
    select cell $name
    set placed [box values]
    set expected [list [grid $x] [grid [expr {$ytop-$height}]] \
        [grid [expr {$x+$width}]] [grid $ytop]]
    if {$placed ne $expected} {error "$name placed at $placed, not $expected"}
    select clear
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {$x + $edge + 0.145 + $i*$pitch}]
    }
    set difftop [expr {$ytop - ($pmos ? 0.5 : 0.44)}]
    return [dict create stripes $stripes width $width difftop $difftop \
        diffbottom [expr {$difftop - $w}] \
        padbottom [expr {$ytop - ($pmos ? 0.295 : 0.28)}]]
}

# a row of devices with their tops aligned. Each net of the row has a
# metal2 track along the whole row: source and drain tracks over the
# diffusion, gate tracks above the gate contacts. Even stripes of a
# device go to its first net, odd stripes to its second.
proc row {ybottom devices tracks gates {gap 1.0}} {
    global row_x trunk_x taps
    set height 0
    foreach device $devices {
        lassign $device name type w
        set pmos [string match p* $type]
        set height [expr {max($height, $w + ($pmos ? 0.81 : 0.57))}]
    }
    set ytop [expr {$ybottom + $height}]
    set difftop [expr {$ytop - ($pmos ? 0.5 : 0.44)}]
    set k 0
    foreach net $tracks {
        set y($net) [expr {$difftop - 0.35 - $k*0.7}]
        incr k
    }
    set lowest [expr {$difftop - 0.35 - ($k-1)*0.7 - 0.3}]
    if {$lowest < $ybottom} {error "row at $ybottom: $k tracks do not fit"}
    set k 0
    foreach net $gates {
        set g($net) [expr {$ytop + 0.45 + $k*0.7}]
        incr k
    }
    set gatetop [expr {$ytop + 0.45 + ($k-1)*0.7 + 0.2}]

    set x $row_x
    foreach device $devices {
        lassign $device name type w l nf even odd gate
        set geometry [device $name $type $w $l $nf $x $ytop]
        set stripes [dict get $geometry stripes]
        set i 0
        foreach sx $stripes {
            set net [expr {$i % 2 ? $odd : $even}]
            if {$lowest < [dict get $geometry diffbottom]} {
                rect metal1 [expr {$sx-0.115}] $lowest [expr {$sx+0.115}] [dict get $geometry diffbottom]
            }
            via1 $sx $y($net)
            incr i
        }
        rect metal1 [expr {[lindex $stripes 0]+0.165}] [dict get $geometry padbottom] \
            [expr {[lindex $stripes end]-0.165}] [expr {$g($gate)+0.2}]
        foreach left [lrange $stripes 0 end-1] right [lrange $stripes 1 end] {
            via1 [expr {($left+$right)/2.0}] $g($gate)
        }
        set x [expr {$x + [dict get $geometry width] + $gap}]
    }
    set end [expr {$x - $gap + 0.3}]

    foreach net [concat $tracks $gates] yy [concat [lmap n $tracks {set y($n)}] [lmap n $gates {set g($n)}]] {
        set start [expr {[info exists trunk_x($net)] ? $trunk_x($net) - 0.5 : $row_x - 0.3}]
        rect metal2 $start [expr {$yy-0.2}] $end [expr {$yy+0.2}]
        if {[info exists trunk_x($net)]} {lappend taps($net) $yy}
    }
    return [list [expr {$gatetop + 0.3}] [array get y]]
}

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
    {xmn_ncas nfet_01v8_lvt 1 1.5 1 ncas vss ncas}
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

# ci beside the pair, top plate on vint. Both plates come out on metal4 and
# reach their trunks over the pair.
set cap_x 96.0
set cap_y [expr {$pair_ring + 10.0}]
box values [grid $cap_x] [grid $cap_y] [grid $cap_x] [grid $cap_y]
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 xci w 15.65 l 15.65
set plate_y [expr {$cap_y + 8.025}]
rect metal4 [expr {$trunk_x(vint)-0.5}] [expr {$plate_y-0.5}] [expr {$cap_x+1.0}] [expr {$plate_y+0.5}]
lappend ends(vint) $plate_y
set bottom_y [expr {$cap_y + 18.0}]
rect metal4 [expr {$cap_x+17.01}] [expr {$cap_y+15.5}] [expr {$cap_x+17.49}] [expr {$bottom_y+0.5}]
rect metal4 [expr {$trunk_x(iin)-0.5}] [expr {$bottom_y-0.5}] [expr {$cap_x+17.49}] [expr {$bottom_y+0.5}]
lappend ends(iin) $bottom_y
foreach net {vint iin} yy [list $plate_y $bottom_y] {via3 $trunk_x($net) $yy}

# trunks
foreach net $trunk_nets {
    set ys [lsort -real [concat $taps($net) $ends($net)]]
    set x $trunk_x($net)
    rect metal3 [expr {$x-0.3}] [expr {[lindex $ys 0]-0.5}] [expr {$x+0.3}] [expr {[lindex $ys end]+0.5}]
    foreach yy $taps($net) {via2 $x $yy}
    set bottom($net) [lindex $ys 0]
}

# ports
set number 1
foreach net {iin vint vcmi ibias vdd vss} {
    set x $trunk_x($net)
    box values [grid [expr {$x-0.3}]] [grid [expr {$bottom($net)-0.5}]] \
        [grid [expr {$x+0.3}]] [grid [expr {$bottom($net)-0.1}]]
    label $net c metal3
    port make $number
    incr number
}

select top cell
writeall force
save $cell
gds write ../$cell.gds
quit -noprompt
