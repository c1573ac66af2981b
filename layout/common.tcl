# a fresh cell in build/layout. The old views are deleted first, because
# load would otherwise open them and the script would paint over them.
proc begin {cell} {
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
}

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

# metal1 up to metal4 at one point
proc stack {x y} {
    via1 $x $y
    square metal2 $x $y 0.3
    via2 $x $y
    square metal3 $x $y 0.3
    via3 $x $y
    square metal4 $x $y 0.3
}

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

# one vertical metal3 trunk per net in the channel on the left, which
# starts at the cell's left edge unless an origin is given
proc channel {nets {origin 0.0}} {
    global trunk_nets trunk_x taps ends ring_x row_x
    set trunk_nets $nets
    set i 0
    foreach net $nets {
        set trunk_x($net) [expr {$origin + 0.8 + $i*1.2}]
        set taps($net) {}
        set ends($net) {}
        incr i
    }
    set ring_x [expr {$origin + 0.8 + $i*1.2 + 0.6}]
    set row_x [expr {$ring_x + 1.8}]
}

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
# device go to its first net, odd stripes to its second. A device marked
# ends is a series stack: only its outer stripes are wired, first net
# left, and the inner ones stay its own nodes. The row grows downwards
# where its tracks need more room than its widest device.
proc row {ybottom devices tracks gates {gap 1.0}} {
    global row_x trunk_x taps lines line_end
    set height 0
    foreach device $devices {
        lassign $device name type w
        set pmos [string match p* $type]
        set height [expr {max($height, $w + ($pmos ? 0.81 : 0.57))}]
    }
    set k [llength $tracks]
    set height [expr {max($height, ($pmos ? 0.5 : 0.44) + 0.35 + ($k-1)*0.7 + 0.3)}]
    set ytop [expr {$ybottom + $height}]
    set difftop [expr {$ytop - ($pmos ? 0.5 : 0.44)}]
    set k 0
    foreach net $tracks {
        set y($net) [expr {$difftop - 0.35 - $k*0.7}]
        incr k
    }
    set lowest [expr {$difftop - 0.35 - ($k-1)*0.7 - 0.3}]
    set k 0
    foreach net $gates {
        set g($net) [expr {$ytop + 0.45 + $k*0.7}]
        incr k
    }
    set gatetop [expr {$ytop + 0.45 + ($k-1)*0.7 + 0.2}]

    set x $row_x
    foreach device $devices {
        lassign $device name type w l nf even odd gate wiring
        set lines($name) [concat [array get y] [array get g]]
        set geometry [device $name $type $w $l $nf $x $ytop]
        set stripes [dict get $geometry stripes]
        set i 0
        foreach sx $stripes {
            if {$wiring eq "ends"} {
                set net [expr {$i == 0 ? $even : ($i == $nf ? $odd : "")}]
            } else {
                set net [expr {$i % 2 ? $odd : $even}]
            }
            incr i
            if {$net eq ""} continue
            if {$lowest < [dict get $geometry diffbottom]} {
                rect metal1 [expr {$sx-0.115}] $lowest [expr {$sx+0.115}] [dict get $geometry diffbottom]
            }
            via1 $sx $y($net)
        }
        # a strap between the outer stripes is too narrow on a short gate, so it
        # is made as wide as the gate contact's own metal1 pad
        set strap_left [expr {min([lindex $stripes 0]+0.165, ([lindex $stripes 0]+[lindex $stripes end])/2.0-0.145)}]
        set strap_right [expr {max([lindex $stripes end]-0.165, ([lindex $stripes 0]+[lindex $stripes end])/2.0+0.145)}]
        rect metal1 $strap_left [dict get $geometry padbottom] $strap_right [expr {$g($gate)+0.2}]
        foreach left [lrange $stripes 0 end-1] right [lrange $stripes 1 end] {
            via1 [expr {($left+$right)/2.0}] $g($gate)
        }
        set x [expr {$x + [dict get $geometry width] + $gap}]
    }
    set end [expr {$x - $gap + 0.3}]
    foreach device $devices {set line_end([lindex $device 0]) $end}

    foreach net [concat $tracks $gates] yy [concat [lmap n $tracks {set y($n)}] [lmap n $gates {set g($n)}]] {
        set start [expr {[info exists trunk_x($net)] ? $trunk_x($net) - 0.5 : $row_x - 0.3}]
        rect metal2 $start [expr {$yy-0.2}] $end [expr {$yy+0.2}]
        if {[info exists trunk_x($net)]} {lappend taps($net) $yy}
    }
    return [list [expr {$gatetop + 0.3}] [array get y] $end]
}

# a local net's tracks in the rows of the given devices, joined on metal3
# near the right end of the shortest of those rows
proc jumper {net devices} {
    global lines line_end
    set x {}
    set ys {}
    foreach name $devices {
        lappend x [expr {$line_end($name) - 0.5}]
        foreach {track yy} $lines($name) {
            if {$track eq $net} {lappend ys $yy}
        }
    }
    set x [tcl::mathfunc::min {*}$x]
    set ys [lsort -real $ys]
    rect metal3 [expr {$x-0.3}] [expr {[lindex $ys 0]-0.3}] [expr {$x+0.3}] [expr {[lindex $ys end]+0.3}]
    foreach yy $ys {via2 $x $yy}
}

# rows in one tap ring with a tap strip between every two, the ring
# tied to net on each row. An n region sits in its own n-well, whose
# lower edge is at ybottom. Returns the region's upper edge and right side.
proc region {type net ybottom rows} {
    global ring_x
    set well [expr {$type eq "n" ? 0.4 : 0.0}]
    set ring_bottom [expr {$ybottom + $well}]
    set y [expr {$ring_bottom + 1.8}]
    set right 0
    set strips {}
    foreach line $rows {
        lassign [row $y {*}$line] top tracks end
        via1 [expr {$ring_x+0.3}] [dict get $tracks $net]
        set right [expr {max($right, $end + 1.0)}]
        lappend strips $top
        set y [expr {$top + 1.9}]
    }
    foreach top [lrange $strips 0 end-1] {
        tap $type $ring_x [expr {$top+0.5}] $right [expr {$top+1.1}]
    }
    set ring_top [expr {[lindex $strips end] + 1.1}]
    ring $type $ring_x $ring_bottom $right $ring_top
    if {$type eq "n"} {
        rect nwell [expr {$ring_x-0.4}] $ybottom [expr {$right+0.4}] [expr {$ring_top+0.4}]
    }
    return [list [expr {$ring_top + $well}] [expr {$right + $well}]]
}

# a generated cell other than a transistor, its bounding box's lower left
# corner moved to x y, because capacitor arrays and resistors are not
# placed at the box
proc generate {name x y generator args} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$generator $name {*}$args
    select cell $name
    move to [grid $x] [grid $y]
    select clear
}

# a subcell drawn by its own script, its origin at x y. Returns its port
# labels, net and rectangle in um, read from its saved view.
proc subcell {cell name x y} {
    addpath ../$cell
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
    set pins [dict create]
    set in [open ../$cell/$cell.mag]
    foreach line [split [read $in] \n] {
        if {[lindex $line 0] ne "rlabel"} continue
        lassign $line kind layer x1 y1 x2 y2 position net
        dict set pins $net [list [expr {$x+$x1/200.0}] [expr {$y+$y1/200.0}] [expr {$x+$x2/200.0}] [expr {$y+$y2/200.0}]]
    }
    close $in
    return $pins
}

# trunks, with a via2 on every track that ends on one
proc trunks {} {
    global trunk_nets trunk_x taps ends bottom
    foreach net $trunk_nets {
        set ys [lsort -real [concat $taps($net) $ends($net)]]
        set x $trunk_x($net)
        rect metal3 [expr {$x-0.3}] [expr {[lindex $ys 0]-0.5}] [expr {$x+0.3}] [expr {[lindex $ys end]+0.5}]
        foreach yy $taps($net) {via2 $x $yy}
        set bottom($net) [lindex $ys 0]
    }
}

# ports at the lower end of their trunks
proc ports {nets} {
    global trunk_x bottom
    set number 1
    foreach net $nets {
        set x $trunk_x($net)
        box values [grid [expr {$x-0.3}]] [grid [expr {$bottom($net)-0.5}]] \
            [grid [expr {$x+0.3}]] [grid [expr {$bottom($net)-0.1}]]
        label $net c metal3
        port make $number
        incr number
    }
}

proc finish {cell} {
    select top cell
    writeall force
    save $cell
    gds write ../$cell.gds
    quit -noprompt
}
