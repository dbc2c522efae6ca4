# device sizes in um, widths per device unless a finger count is given
set pair_w 10
set pair_l 1
set pair_fingers 2
set load_w 8
set load_l 1
set tail_w 4
set tail_l 1
set tail_units 3
set out_w 16
set out_l 1
set out_fingers 2
set source_w 4
set source_l 1
set source_units 3
set switch_l 0.15
set tail_switch_w 2
set source_switch_w 2
set write_switch_w 4
set follower_w 5
set follower_l 0.5
set follower_off_w 1
set bleed_w 2
set bleed_l 8
set bleed_fixed_units 2
set bleed_units 8
set bleed_switch_w 1
set inverter_p_w 1
set inverter_n_w 0.5
set divider_top_l 220
set divider_top_units 5
set divider_bottom_l 226
set divider_segments 4
set null_l 40
set null_segments 2
set reference_cap 20
set miller_cap 13
set miller_cap_b 15
set cap_switch_w 1

# placement and wiring pitches
set device_gap 2.5
set row_gap 2.0
set track_pitch 0.8
set trunk_pitch 1.0

set root [file normalize [file join [file dirname [info script]] ..]]
set gds [file join $root build layout clamp.gds]

# remove the last GDS first, so that a run which stops early leaves no stale file behind
file delete -force $gds

cellname create clamp
load clamp
units microns
snap internal

source [file join [file dirname [info script]] procedures.tcl]

proc via3 {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [grid [expr {$x - 0.16}]] [grid [expr {$y - 0.16}]] [grid [expr {$x + 0.16}]] [grid [expr {$y + 0.16}]]
    kit_draw via3_draw
}

# kit cells
proc generate {model args} {
    box values 0 0 0 0
    magic::gencell sky130::$model scratch {*}$args
    set def [instance list celldef scratch]
    select cell scratch
    delete
    select clear
    return $def
}

proc ring {def} {
    return [cellname list property $def FIXED_BBOX]
}

proc place {def x y} {
    box values 0 0 0 0
    getcell $def child 0 0 parent [grid $x] [grid $y]
}

# a pin is wired up to its net's track in the channel above the row
proc pin {net x y {layer m2} {width 0.2}} {
    global pins top
    lappend pins [list $net $x $y $layer $width]
    set top [expr {max($top, $y + 0.4)}]
}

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
            paint_box m1 [expr {$finger - 0.13}] $gate [expr {$finger + 0.13}] [expr {$gate + 0.35}]
            via1 $finger [expr {$gate + 0.35}]
            pin $net $finger [expr {$gate + 0.35}]
            incr index
        }
    } else {
        # with short gates there is no room for a pin between drain and source, and the gate is taken out to the left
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

# resistor segments side by side, chained at alternate ends so that both ends of the chain are at the top
proc resistors {length segments first last} {
    global cursor ceiling device_gap top
    set def [generate sky130_fd_pr__res_high_po_0p69 l $length nx $segments guard 1]
    lassign [ring $def] left bottom right upper
    set x [expr {$cursor - $left}]
    set y [expr {$ceiling - $upper}]
    place $def $x $y

    # segment pitch and end pad centres as the kit draws them
    set pitch 1.17
    set end [expr {$length / 2.0 + 0.9975}]

    # chain
    for {set index 0} {$index < $segments - 1} {incr index} {
        set a [expr {$x + ($index - ($segments - 1) / 2.0) * $pitch}]
        set pad [expr {$index % 2 ? $y + $end : $y - $end}]
        paint_box m1 [expr {$a - 0.295}] [expr {$pad - 0.3}] [expr {$a + $pitch + 0.295}] [expr {$pad + 0.3}]
    }

    # chain ends
    set a [expr {$x - ($segments - 1) / 2.0 * $pitch}]
    set b [expr {$x + ($segments - 1) / 2.0 * $pitch}]
    via1 $a [expr {$y + $end + 0.5}]
    pin $first $a [expr {$y + $end + 0.5}]
    via1 $b [expr {$y + $end + 0.5}]
    pin $last $b [expr {$y + $end + 0.5}]

    # guard ring
    tap_via [expr {$x + $right}] [expr {$y + $upper}]
    pin vss [expr {$x + $right}] [expr {$y + $upper + 0.5}]
    set top [expr {max($top, $y + $upper + 0.5)}]
    set cursor [expr {$x + $right + $device_gap}]
}

# the capacitor is mirrored so that the kit's bottom plate strip faces the trunks at the left,
# and both plates leave on metal4 straps
proc mim {size plate bottom_plate} {
    global cursor ceiling device_gap top
    set def [generate sky130_fd_pr__cap_mim_m3_1 w $size l $size]
    set half [expr {$size / 2.0}]
    set x [expr {$cursor + $half + 0.93}]
    set y [expr {$ceiling - $half - 0.2}]
    box values 0 0 0 0
    getcell $def h child 0 0 parent [grid $x] [grid $y]
    pin $plate [expr {$x + 0.73}] [expr {$y + $half - 1.0}] m4 0.4
    pin $bottom_plate [expr {$x - $half - 0.67}] [expr {$y + $half}] m4 0.48
    set top [expr {max($top, $y + $half + 0.5)}]
    set cursor [expr {$x + $half + 0.93 + $device_gap}]
}

# height of a kit cell between its guard ring lines
proc height {model args} {
    lassign [ring [generate $model {*}$args]] left bottom right upper
    return [expr {$upper - $bottom}]
}

# the compensation nodes take the tracks nearest the devices, because their wiring capacitance costs phase margin
proc nearest {a b} {
    set order {zc og x zcb dn bl fg vref tail}
    set i [lsearch $order $a]
    set j [lsearch $order $b]
    if {$i < 0} {set i 99}
    if {$j < 0} {set j 99}
    if {$i != $j} {
        return [expr {$i - $j}]
    }
    return [string compare $a $b]
}

# one track per net above the row, joined to the other channels by trunks at the left
proc channel {} {
    global pins top track_pitch tracks row row_gap
    set nets [lsort -unique [lmap item $pins {lindex $item 0}]]
    set nets [lsort -command nearest $nets]
    set base [expr {$top + 1.5}]
    set index 0
    foreach net $nets {
        set y($net) [expr {$base + $index * $track_pitch}]
        set low($net) 1e9
        set high($net) -1e9
        incr index
    }
    foreach item $pins {
        lassign $item net x from layer width
        set to $y($net)
        set half [expr {$width / 2.0}]
        if {$layer eq "m2"} {
            paint_box m2 [expr {$x - $half}] $from [expr {$x + $half}] $to
            via2 $x $to
        } else {
            paint_box m4 [expr {$x - $half}] $from [expr {$x + $half}] [expr {$to + 0.2}]
            via3 $x $to
        }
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

set row 0
set top 0
set pins {}
set tracks {}

# nulling resistor, capacitors and divider
set top_segment [expr {$divider_top_l / double($divider_segments)}]
set ceiling [expr {$row + [height sky130_fd_pr__res_high_po_0p69 l $top_segment nx [expr {$divider_top_units * $divider_segments}] guard 1]}]
set cursor 0
resistors [expr {$null_l / double($null_segments)}] $null_segments x zc
mim $miller_cap zc og
mosfet sky130_fd_pr__nfet_01v8 $cap_switch_w $switch_l {zc zcb} rngb vss
mim $miller_cap_b zcb og
mim $reference_cap vref vss
resistors [expr {$divider_bottom_l / double($divider_segments)}] $divider_segments vref vss
resistors $top_segment [expr {$divider_top_units * $divider_segments}] vbg vref
channel

# nmos row
set out_finger_w [expr {$out_w / double($out_fingers)}]
set ceiling [expr {$row + max([height sky130_fd_pr__nfet_01v8_lvt w $out_finger_w l $out_l nf $out_fingers guard 1], [height sky130_fd_pr__nfet_01v8_lvt w $load_w l $load_l nf 2 guard 1])}]
set cursor 0
set strips og
set gates {}
for {set index 0} {$index < $out_fingers} {incr index} {
    lappend strips [expr {$index % 2 ? "og" : "vss"}]
    lappend gates x
}
mosfet sky130_fd_pr__nfet_01v8_lvt $out_finger_w $out_l $strips $gates vss
mosfet sky130_fd_pr__nfet_01v8_lvt $load_w $load_l {dn vss x} {dn dn} vss

# the follower sits between its off switch and the bleed switch, so that neither fg nor bl runs along the bleed units
mosfet sky130_fd_pr__nfet_01v8 $follower_off_w $switch_l {fg vss} wr vss
mosfet sky130_fd_pr__nfet_01v8 $follower_w $follower_l {fd bl} fg vss
mosfet sky130_fd_pr__nfet_01v8 $bleed_switch_w $switch_l {bl blsw} rngbn vss

# bleed units, the fixed ones next to the switch
if {$bleed_fixed_units % 2} {
    error "bleed_fixed_units must be even, because the units share drain strips in pairs"
}
set strips vss
set gates {}
for {set index 0} {$index < $bleed_fixed_units + $bleed_units} {incr index} {
    set drain [expr {$index < $bleed_fixed_units ? "bl" : "blsw"}]
    lappend strips [expr {$index % 2 ? "vss" : $drain}]
    lappend gates vbnb
}
mosfet sky130_fd_pr__nfet_01v8 $bleed_w $bleed_l $strips $gates vss
mosfet sky130_fd_pr__nfet_01v8 $inverter_n_w $switch_l {rngbn vss} rngb vss
channel

# pmos row, the input pair as ABBA with a dummy at each end
if {$pair_fingers % 2} {
    error "pair_fingers must be even"
}
set pair_finger_w [expr {$pair_w / double($pair_fingers)}]
set ceiling [expr {$row + max([height sky130_fd_pr__pfet_01v8_lvt w $pair_finger_w l $pair_l nf [expr {$pair_fingers * 2 + 2}] guard 1], [height sky130_fd_pr__pfet_01v8 w $write_switch_w l $switch_l nf 1 guard 1], [height sky130_fd_pr__pfet_01v8 w $tail_w l $tail_l nf [expr {$tail_units + 1}] guard 1])}]
set cursor 0
mosfet sky130_fd_pr__pfet_01v8 $write_switch_w $switch_l {og srcsw} wr vdd
set strips {x x}
set gates x
for {set index 0} {$index < $pair_fingers / 2} {incr index} {
    lappend strips tail dn tail x
    lappend gates vref bl bl vref
}
lappend strips x
lappend gates x
mosfet sky130_fd_pr__pfet_01v8_lvt $pair_finger_w $pair_l $strips $gates vdd
set strips {tail vdd}
set gates vbp
for {set index 1} {$index <= $tail_units} {incr index} {
    lappend strips [expr {$index % 2 ? "tailsw" : "vdd"}]
    lappend gates vbp
}
mosfet sky130_fd_pr__pfet_01v8 $tail_w $tail_l $strips $gates vdd
mosfet sky130_fd_pr__pfet_01v8 $tail_switch_w $switch_l {tail tailsw} rngb vdd
set strips {srcsw vdd}
set gates vbp
for {set index 1} {$index <= $source_units} {incr index} {
    lappend strips [expr {$index % 2 ? "srcrng" : "vdd"}]
    lappend gates vbp
}
mosfet sky130_fd_pr__pfet_01v8 $source_w $source_l $strips $gates vdd
mosfet sky130_fd_pr__pfet_01v8 $source_switch_w $switch_l {srcsw srcrng} rngb vdd
mosfet sky130_fd_pr__pfet_01v8 $inverter_p_w $switch_l {rngbn vdd} rngb vdd
channel

finish {vdd vss vbg bl fd og fg wr rngb vbp vbnb} {-command nearest} $gds
