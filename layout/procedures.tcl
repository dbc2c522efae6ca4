# drawing procedures shared by the block scripts; each script sources this file after loading its cell

proc grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# the kit's drawing helpers read the box in internal units
proc kit_draw {name} {
    units internal
    sky130::$name
    units microns
}

# vias
proc via1 {x y} {
    set x [grid $x]
    set y [grid $y]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

proc via2 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.145}]] [grid [expr {$y - 0.145}]] [grid [expr {$x + 0.145}]] [grid [expr {$y + 0.145}]]
    kit_draw via2_draw
}

# Magic keeps one contact per spot, so the via sits above the tap contact
proc tap_via {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    kit_draw mcon_draw
    paint_box m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$y + 0.5}]
    via1 $x [expr {$y + 0.5}]
}

# trunks at the left join the tracks of a net in different channels, then the ports are labelled and the cell written;
# order holds lsort options that decide which nets get the inner trunks
proc finish {ports order output} {
    global tracks trunk_pitch
    foreach item $tracks {
        lappend seen([lindex $item 0]) $item
    }
    set column -2.0
    foreach net [lsort {*}$order [array names seen]] {
        if {[llength $seen($net)] < 2} {
            continue
        }
        set trunk($net) $column
        set column [expr {$column - $trunk_pitch}]
    }
    foreach item $tracks {
        lassign $item net y low high
        if {[info exists trunk($net)]} {
            set low $trunk($net)
            via2 $low $y
        }
        paint_box m3 [expr {$low - 0.4}] [expr {$y - 0.2}] [expr {$high + 0.4}] [expr {$y + 0.2}]
    }
    foreach net [array names trunk] {
        set ys [lmap item $seen($net) {lindex $item 1}]
        set x $trunk($net)
        paint_box m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
    }

    # port labels on the first track of each port
    set number 1
    foreach net $ports {
        lassign [lindex $seen($net) 0] net y low high
        if {[info exists trunk($net)]} {
            set low $trunk($net)
        }
        box values [grid [expr {$low - 0.3}]] [grid [expr {$y - 0.15}]] [grid [expr {$low + 0.3}]] [grid [expr {$y + 0.15}]]
        label $net c metal3
        port make $number
        incr number
    }

    select top cell
    file mkdir [file dirname $output]
    gds write $output
    quit -noprompt
}

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.16}]] [grid [expr {$y - 0.16}]] [grid [expr {$x + 0.16}]] [grid [expr {$y + 0.16}]]
    kit_draw via3_draw
}
