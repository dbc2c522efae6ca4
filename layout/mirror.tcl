# device sizes in um, widths per unit
set unit_w 8
set unit_l 0.5
set unit_fingers 2
set cascode_w 8
set cascode_l 0.5
set cascode_fingers 2
set dummy_units 1
set diode_w 1
set diode_l 2
set sink_w 2
set sink_l 8
set half_sink_l 16
set sink_units 10
set input_bleed_units 8
set switch_w 1
set switch_l 0.15
set inverter_p_w 1
set inverter_n_w 0.5

# common-centroid order of the mirror units: gate, drain and cascode output of each
# five input and five B units cannot sit symmetrically about the single A unit, so the order only balances their centroids
set units {
    {gateb xb load} {fd xin fd} {gateb xb load} {fd xin fd} {fd xin fd} {gatea xa load}
    {gateb xb load} {fd xin fd} {gateb xb load} {gateb xb load} {fd xin fd}
}

# placement and wiring pitches
set device_gap 2.5
set row_gap 2.0
set track_pitch 0.8
set trunk_pitch 1.0

set root [file normalize [file join [file dirname [info script]] ..]]
set output [file join $root build layout mirror.gds]
file delete $output
cellname create mirror
load mirror
units microns
snap internal

source [file join [file dirname [info script]] procedures.tcl]

# kit cells
# regenerating a kit cell that is already placed can make Magic place it inside itself, so each one is generated once
proc generate {model args} {
    global generated
    set key [list $model {*}$args]
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$model scratch {*}$args
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
        select clear
    }
    return $generated($key)
}

proc ring {def} {
    return [cellname list property $def FIXED_BBOX]
}

proc height {model args} {
    lassign [ring [generate $model {*}$args]] left bottom right upper
    return [expr {$upper - $bottom}]
}

proc place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [grid $x] [grid $y]
}

# a pin is wired up to its net's track in the channel above the row
proc pin {net x y} {
    global pins top
    lappend pins [list $net $x $y]
    set top [expr {max($top, $y + 0.4)}]
}

# one kit device with its strips and gates wired to pins, placed at the cursor
proc mosfet {model w l strips gates body} {
    global cursor ceiling device_gap top
    set fingers [llength $gates]
    set def [generate $model w $w l $l nf $fingers guard 1]
    lassign [ring $def] left bottom right upper
    set margin [expr {$l < 0.5 ? 1.0 : 0.0}]
    set x [expr {$cursor + $margin - $left}]
    set y [expr {$ceiling - $upper}]
    place $def $x $y

    # finger pitch and contact offsets as the kit draws them
    set pitch [expr {$l + 0.29}]

    # sources and drains
    set index 0
    foreach net $strips {
        set strip [expr {$x + ($index - $fingers / 2.0) * $pitch}]
        via1 $strip $y
        pin $net $strip $y
        incr index
    }

    # gates, from the top contacts
    set gate [expr {$y + $upper - 0.51}]
    if {$l >= 0.5} {
        set index 0
        foreach net $gates {
            set finger [expr {$x + ($index + 0.5 - $fingers / 2.0) * $pitch}]
            set level [expr {$gate + 0.35}]
            paint_box m1 [expr {$finger - 0.13}] $gate [expr {$finger + 0.13}] $level
            via1 $finger $level

            # a gate on the net of a strip beside it joins that strip, because a pin of its own would crowd the track
            if {$net eq [lindex $strips $index]} {
                paint_box m2 [expr {$finger - 0.5 * $pitch - 0.1}] [expr {$level - 0.18}] $finger [expr {$level + 0.18}]
            } elseif {$net eq [lindex $strips [expr {$index + 1}]]} {
                paint_box m2 $finger [expr {$level - 0.18}] [expr {$finger + 0.5 * $pitch + 0.1}] [expr {$level + 0.18}]
            } else {
                pin $net $finger $level
            }
            incr index
        }
    } else {
        # a short gate leaves no room for a pin between drain and source, so it is taken out to the left
        set side [expr {$x + $left - 0.6}]
        paint_box m1 [expr {$side - 0.13}] [expr {$gate - 0.115}] $x [expr {$gate + 0.115}]
        via1 $side $gate
        pin [lindex $gates 0] $side $gate

        # the unused bottom gate contact is too small for metal1 on its own
        set under [expr {$y + $bottom + 0.51}]
        paint_box m1 [expr {$x - 0.25}] [expr {$under - 0.115}] [expr {$x + 0.25}] [expr {$under + 0.115}]
    }

    # guard ring
    tap_via [expr {$x + $right}] [expr {$y + $upper}]
    pin $body [expr {$x + $right}] [expr {$y + $upper + 0.5}]
    set top [expr {max($top, $y + $upper + 0.5)}]
    set cursor [expr {$x + $right + $device_gap}]
}

# one track per net above the row, joined to the other channels by trunks at the left
proc channel {} {
    global pins top track_pitch tracks row row_gap
    set nets [lsort -unique [lmap item $pins {lindex $item 0}]]
    set base [expr {$top + 1.5}]
    set index 0
    foreach net $nets {
        set y($net) [expr {$base + $index * $track_pitch}]
        set low($net) 1e9
        set high($net) -1e9
        incr index
    }
    foreach item $pins {
        lassign $item net x from
        set to $y($net)
        paint_box m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $to
        via2 $x $to
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    foreach net $nets {
        lappend tracks [list $net $y($net) $low($net) $high($net)]
    }
    set pins {}
    set row [expr {$base + $index * $track_pitch + $row_gap}]
    set top $row
}

# strips and gates of a row of units that share their sources, with dummies at both ends
proc shared_row {units source dummy} {
    global unit_fingers dummy_units
    set strips [list $source]
    set gates {}
    set dummies [lrepeat [expr {$dummy_units * $unit_fingers}] [list $dummy $dummy]]
    set fingers {}
    foreach unit $units {
        lassign $unit gate drain
        for {set index 0} {$index < $unit_fingers} {incr index} {
            lappend fingers [list $gate [expr {$index % 2 ? $source : $drain}]]
        }
    }
    foreach finger [concat $dummies $fingers $dummies] {
        lassign $finger gate next
        lappend gates $gate
        lappend strips $next
    }
    return [list $strips $gates]
}

proc alternate {first second count} {
    set strips [list $first]
    for {set index 0} {$index < $count} {incr index} {
        lappend strips [expr {$index % 2 ? $first : $second}]
    }
    return $strips
}

# the bleed copy on a leg node takes the left strip, then the cascode bias sinks follow, all on vss
proc sink_strips {drain sinks} {
    return [concat [list $drain] [alternate vss vcas $sinks]]
}

if {$unit_fingers % 2 || $cascode_fingers % 2} {
    error "unit_fingers and cascode_fingers must be even"
}

set row 0
set top 0
set pins {}
set tracks {}

# nmos rows: the A leg bleed copies and half of the cascode bias sinks, then the B leg copies and the other half with the range switches and inverter
# the long half unit of each leg cannot share the multi-finger sink, so it is placed just left of it with its drain strip facing the copy drain, which keeps xa and xb short
set half [expr {$sink_units / 2}]
set sink_height [expr {max([height sky130_fd_pr__nfet_01v8 w $sink_w l $sink_l nf 1 guard 1], [height sky130_fd_pr__nfet_01v8 w $sink_w l $half_sink_l nf 1 guard 1])}]
set ceiling [expr {$row + $sink_height}]
set cursor 0
mosfet sky130_fd_pr__nfet_01v8 $sink_w $half_sink_l {vss xa} vbnb vss
mosfet sky130_fd_pr__nfet_01v8 $sink_w $sink_l [sink_strips xa $half] [lrepeat [expr {1 + $half}] vbnb] vss
channel

set ceiling [expr {$row + max($sink_height, [height sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 guard 1])}]
set cursor 0
mosfet sky130_fd_pr__nfet_01v8 $sink_w $half_sink_l {vss xb} vbnb vss
mosfet sky130_fd_pr__nfet_01v8 $sink_w $sink_l [sink_strips xb [expr {$sink_units - $half}]] [lrepeat [expr {1 + $sink_units - $half}] vbnb] vss
mosfet sky130_fd_pr__nfet_01v8 $switch_w $switch_l {fd gatea} rngbn vss
mosfet sky130_fd_pr__nfet_01v8 $switch_w $switch_l {fd gateb} rngb vss
mosfet sky130_fd_pr__nfet_01v8 $inverter_n_w $switch_l {rngbn vss} rngb vss
channel

# range B input bleed on fd through its switch, and the same number of units on xb
set ceiling [expr {$row + max($sink_height, [height sky130_fd_pr__nfet_01v8 w $switch_w l $switch_l nf 1 guard 1])}]
set cursor 0
mosfet sky130_fd_pr__nfet_01v8 $switch_w $switch_l {fd fdsw} rngb vss
mosfet sky130_fd_pr__nfet_01v8 $sink_w $sink_l [alternate fdsw vss $input_bleed_units] [lrepeat $input_bleed_units vbnb] vss
mosfet sky130_fd_pr__nfet_01v8 $sink_w $sink_l [alternate xb vss $input_bleed_units] [lrepeat $input_bleed_units vbnb] vss
channel

# pmos row: range switches, parking devices, inverter and the cascode bias diode
set ceiling [expr {$row + max([height sky130_fd_pr__pfet_01v8 w $switch_w l $switch_l nf 1 guard 1], [height sky130_fd_pr__pfet_01v8_lvt w $diode_w l $diode_l nf 1 guard 1])}]
set cursor 0
mosfet sky130_fd_pr__pfet_01v8 $switch_w $switch_l {fd gatea} rngb vdd
mosfet sky130_fd_pr__pfet_01v8 $switch_w $switch_l {gatea vdd} rngbn vdd
mosfet sky130_fd_pr__pfet_01v8 $switch_w $switch_l {fd gateb} rngbn vdd
mosfet sky130_fd_pr__pfet_01v8 $switch_w $switch_l {gateb vdd} rngb vdd
mosfet sky130_fd_pr__pfet_01v8 $inverter_p_w $switch_l {rngbn vdd} rngb vdd
mosfet sky130_fd_pr__pfet_01v8_lvt $diode_w $diode_l {vdd vcas} vcas vdd
channel

# mirror units in one row on shared sources
set finger_w [expr {$unit_w / double($unit_fingers)}]
set fingers [expr {([llength $units] + 2 * $dummy_units) * $unit_fingers}]
set ceiling [expr {$row + [height sky130_fd_pr__pfet_01v8 w $finger_w l $unit_l nf $fingers guard 1]}]
set cursor 0
lassign [shared_row $units vdd vdd] strips gates
mosfet sky130_fd_pr__pfet_01v8 $finger_w $unit_l $strips $gates vdd
channel

# cascodes, one device per unit in the same order, because their sources differ
# the half unit sink on load is placed at the left end of this row, so load stays in one channel
set finger_w [expr {$cascode_w / double($cascode_fingers)}]
set ceiling [expr {$row + max([height sky130_fd_pr__pfet_01v8_lvt w $finger_w l $cascode_l nf $cascode_fingers guard 1], [height sky130_fd_pr__nfet_01v8 w $sink_w l $half_sink_l nf 1 guard 1])}]
set cursor 0
mosfet sky130_fd_pr__nfet_01v8 $sink_w $half_sink_l {vss load} vbnb vss
set cascodes [concat [lrepeat $dummy_units {vdd vdd vdd}] [lmap unit $units {list vcas {*}[lrange $unit 1 2]}] [lrepeat $dummy_units {vdd vdd vdd}]]
foreach cascode $cascodes {
    lassign $cascode gate source drain
    mosfet sky130_fd_pr__pfet_01v8_lvt $finger_w $cascode_l [alternate $source $drain $cascode_fingers] [lrepeat $cascode_fingers $gate] vdd
}
channel

finish {vdd vss fd load rngb vbnb} {} $output
