# device sizes in um, a width is per device unless a finger count is given
set pair_low_model sky130_fd_pr__pfet_01v8
set pair_low_w 16
set pair_high_model sky130_fd_pr__pfet_01v8_lvt
set pair_high_w 4
set pair_l 1
set pair_fingers 4
set tail_w 6
set tail_l 1
set cascode_w 4
set cascode_l 0.5
set decap_low_w 3
set decap_low_l 2
set decap_high_w 4
set decap_high_l 3
set load_l 133
set load_units 3
set kick_w 2
set kick_l 0.15
set switch_l 0.15
set clock_n_w 1
set clock_p_w 2
set latch_tail_w 4
set latch_in_w 2
set latch_in_l 0.5
set latch_p_w 2
set latch_n_w 1
set reset_w 0.5
set set_n_w 0.5
set set_p_w 2
set sr_w 1
set out_n_w 1
set out_p_w 2

# placement and wiring pitches
set device_gap 2.5
set latch_gap 0.6
set row_gap 2.0
set track_pitch 0.8
set trunk_pitch 1.0
set riser 25.2

set root [file normalize [file join [file dirname [info script]] ..]]
cellname create comparator
load comparator
units microns
snap internal

source [file join [file dirname [info script]] procedures.tcl]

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

proc place {def x y {orientation 0}} {
    box values 0 0 0 0
    getcell $def $orientation child 0 0 parent [grid $x] [grid $y]
}

# a pin is wired up to its net's track in the channel above the row
proc pin {net x y} {
    global pins top
    lappend pins [list $net $x $y]
    set top [expr {max($top, $y + 0.4)}]
}

# the low half is placed leftwards from the trunks in the middle, the high half rightwards
proc advance {from to} {
    global cursor half device_gap
    if {$half eq "high"} {
        set x [expr {$cursor(high) + $device_gap - $from}]
        set cursor(high) [expr {$x + $to}]
    } else {
        set x [expr {$cursor(low) - $device_gap - $to}]
        set cursor(low) [expr {$x + $from}]
    }
    return $x
}

# devices wait in a queue until the row's height is known
proc mosfet {model w l strips gates body {mirror 0}} {
    global queue half
    if {$l < 0.5 && [llength [lsort -unique $gates]] > 1} {
        error "$model l=$l: fingers with different gates need l >= 0.5"
    }
    if {$half eq "high"} {
        set strips [lreverse $strips]
        set gates [lreverse $gates]
        set mirror [expr {!$mirror}]
    }
    set def [generate $model w $w l $l nf [llength $gates] guard 1]
    lassign [ring $def] left bottom right upper
    lappend queue [list draw_mosfet $half $def $l $strips $gates $body $mirror]
    return [expr {$upper - $bottom}]
}

proc resistors {first second} {
    global queue half load_l load_units
    set def [generate sky130_fd_pr__res_high_po_0p69 l $load_l nx [expr {2 * $load_units}] guard 1]
    lassign [ring $def] left bottom right upper
    lappend queue [list draw_resistors $half $def $first $second]
    return [expr {$right - $left}]
}

# the kit draws a pfet's nwell 0.265 um outside its guard ring
proc note_well {def x y} {
    global wells half
    if {[string match *pfet* $def]} {
        lassign [ring $def] left bottom right upper
        lappend wells($half) [list [expr {$x + $left - 0.265}] [expr {$x + $right + 0.265}] [expr {$y + $bottom - 0.265}] [expr {$y + $upper + 0.265}]]
    }
}

proc place_row {heights} {
    global queue ceiling row half wells
    set ceiling [expr {$row + [tcl::mathfunc::max {*}$heights]}]
    array unset wells
    foreach item $queue {
        set half [lindex $item 1]
        [lindex $item 0] {*}[lrange $item 2 end]
    }
    set queue {}

    # nwells of neighbouring pfets closer than the well spacing are joined
    foreach side [array names wells] {
        set last {}
        foreach well [lsort -real -index 0 $wells($side)] {
            if {$last ne {}} {
                lassign $last left1 right1 bottom1 top1
                lassign $well left2 right2 bottom2 top2
                if {$left2 - $right1 < 1.27 && min($top1, $top2) > max($bottom1, $bottom2)} {
                    paint_box nwell $right1 [expr {max($bottom1, $bottom2)}] $left2 [expr {min($top1, $top2)}]
                }
            }
            set last $well
        }
    }
}

proc draw_mosfet {def l strips gates body mirror} {
    global ceiling top
    set fingers [llength $gates]
    lassign [ring $def] left bottom right upper

    # short gates leave the device at one side
    set margin [expr {$l < 0.5 ? 1.0 : 0.0}]
    if {$mirror} {
        set x [advance $left [expr {$right + $margin}]]
    } else {
        set x [advance [expr {$left - $margin}] $right]
    }
    set y [expr {$ceiling - $upper}]
    place $def $x $y
    note_well $def $x $y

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

    # gates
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
        # no room for a pin between drain and source, so the gate goes out at the side
        if {$mirror} {
            set side [expr {$x + $right + 0.6}]
            paint_box m1 $x [expr {$gate - 0.115}] [expr {$side + 0.13}] [expr {$gate + 0.115}]
        } else {
            set side [expr {$x + $left - 0.6}]
            paint_box m1 [expr {$side - 0.13}] [expr {$gate - 0.115}] $x [expr {$gate + 0.115}]
        }
        via1 $side $gate
        pin [lindex $gates 0] $side $gate

        # the unused bottom gate contact is too small for metal1 on its own
        set under [expr {$y + $bottom + 0.51}]
        paint_box m1 [expr {$x - 0.25}] [expr {$under - 0.115}] [expr {$x + 0.25}] [expr {$under + 0.115}]
    }

    # guard ring, tapped at both top corners of a multi-finger device to keep it symmetric
    if {$fingers > 1} {
        set corners [list $left $right]
    } elseif {$mirror} {
        set corners $left
    } else {
        set corners $right
    }
    foreach corner $corners {
        tap_via [expr {$x + $corner}] [expr {$y + $upper}]
        pin $body [expr {$x + $corner}] [expr {$y + $upper + 0.5}]
    }
    set top [expr {max($top, $y + $upper + 0.5)}]
}

# One array of segments, turned to lie along the row, holds both load strings of a half.
# The first string runs up from the bottom segment and the second down from the top one,
# both from the inner end, and they meet at vss on the two middle segments.
proc draw_resistors {def first second} {
    global ceiling top half load_l load_units
    global riser
    lassign [ring $def] left bottom right upper
    set end [expr {$load_l / 2.0 + 0.9975}]
    set sign [expr {$half eq "high" ? -1 : 1}]
    set x [expr {-$sign * ($riser + $end)}]
    set y [expr {$ceiling + $left}]
    place $def $x $y 90

    # segment pitch as the kit draws it
    set pitch 1.17
    set inner [expr {$x + $sign * $end}]
    set outer [expr {$x - $sign * $end}]
    set segments [expr {2 * $load_units}]
    for {set index 0} {$index < $segments} {incr index} {
        set level($index) [expr {$y + ($index - ($segments - 1) / 2.0) * $pitch}]
    }

    # chains at alternate ends
    for {set index 0} {$index < $segments - 1} {incr index} {
        if {$index == $load_units - 1} {
            continue
        }
        set string_index [expr {$index < $load_units ? $index : $segments - 2 - $index}]
        set pad [expr {$string_index % 2 ? $inner : $outer}]
        paint_box m1 [expr {$pad - 0.3}] [expr {$level($index) - 0.295}] [expr {$pad + 0.3}] [expr {$level([expr {$index + 1}]) + 0.295}]
    }

    # string ends, vss where the two strings meet
    set middle [expr {$load_units - 1}]
    set ground [expr {$load_units % 2 ? $outer : $inner}]
    paint_box m1 [expr {$ground - 0.3}] [expr {$level($middle) - 0.295}] [expr {$ground + 0.3}] [expr {$level([expr {$middle + 1}]) + 0.295}]
    via1 $ground $level($middle)
    pin vss $ground $level($middle)
    via1 [expr {$inner - 0.45}] $level(0)
    pin $first [expr {$inner - 0.45}] $level(0)
    set last [expr {$segments - 1}]
    via1 [expr {$inner + 0.45}] $level($last)

    # the second pin starts as low as the first, so that both strings carry the same metal
    pin $second [expr {$inner + 0.45}] $level(0)

    # guard ring, at the outer corner
    set corner [expr {$x - $sign * $upper}]
    tap_via $corner [expr {$y - $left}]
    pin vss $corner [expr {$y - $left + 0.5}]
    set top [expr {max($top, $y - $left + 0.5)}]
}

# the two nets of a differential pair
proc flip {net} {
    return [string map {_p_ _n_ _n_ _p_ set_b reset_b reset_b set_b} $net]
}

# the input and the latch nodes take the tracks nearest the devices
proc nearest {a b} {
    set order {load vlo vhi arm_p_l arm_p_h lat_p_l lat_p_h pre_p_l pre_p_h cas_p_l cas_p_h}
    set i [lsearch $order [string map {_n_ _p_} $a]]
    set j [lsearch $order [string map {_n_ _p_} $b]]
    if {$i < 0} {set i 99}
    if {$j < 0} {set j 99}
    if {$i != $j} {
        return [expr {$i - $j}]
    }
    return [string compare $a $b]
}

proc fits {spans low high} {
    foreach span $spans {
        lassign $span a b
        if {$low < $b + 1.5 && $high > $a - 1.5} {
            return 0
        }
    }
    return 1
}

# Tracks above the row are shared by nets that do not overlap, and run out to the trunks.
# The nets of a pair take one track where they do not overlap, else neighbouring ones,
# and the pins of both rise to the higher track, so that both nets carry the same metal.
# This matters because the latch nodes move the input offset by 5 to 10 mV per fF of imbalance.
proc channel {} {
    global pins top track_pitch tracks row row_gap trunk riser_x shield_risers
    foreach item $pins {
        lassign $item net x
        if {![info exists low($net)]} {
            set low($net) $x
            set high($net) $x
        }
        set low($net) [expr {min($low($net), $x)}]
        set high($net) [expr {max($high($net), $x)}]
    }
    foreach net [array names low] {
        foreach name {trunk riser_x} {
            if {[info exists ${name}($net)]} {
                set x [set ${name}($net)]
                set low($net) [expr {min($low($net), $x)}]
                set high($net) [expr {max($high($net), $x)}]
            }
        }
    }

    # first track free over the whole span
    set count 0
    set shields {}
    foreach net [lsort -command nearest [array names low]] {
        if {[info exists track($net)]} {
            continue
        }
        set other [flip $net]
        if {$other eq $net || ![info exists low($other)]} {
            set other {}
        }
        set index 0
        while {1} {
            set spans [expr {[info exists used($index)] ? $used($index) : {}}]
            if {$other eq {}} {
                if {[fits $spans $low($net) $high($net)]} {
                    set track($net) $index
                    break
                }
            } elseif {[fits [list [list $low($net) $high($net)]] $low($other) $high($other)]} {
                if {[fits $spans $low($net) $high($net)] && [fits $spans $low($other) $high($other)]} {
                    set track($net) $index
                    set track($other) $index
                    break
                }
            } elseif {[string match pre_* $net]} {
                # the preamplifier outputs of a pair get vss shields between and beside them
                set left [expr {min($low($net), $low($other))}]
                set right [expr {max($high($net), $high($other))}]
                set free 1
                foreach step {0 1 2 3 4} from [list $left $low($net) $left $low($other) $left] to [list $right $high($net) $right $high($other) $right] {
                    set here [expr {$index + $step}]
                    if {![fits [expr {[info exists used($here)] ? $used($here) : {}}] $from $to]} {
                        set free 0
                    }
                }
                if {$free} {
                    set track($net) [expr {$index + 1}]
                    set track($other) [expr {$index + 3}]
                    foreach step {0 2 4} {
                        lappend used([expr {$index + $step}]) [list $left $right]
                        lappend shields [list [expr {$index + $step}] $left $right]
                    }
                    set count [expr {max($count, $index + 5)}]
                    break
                }
            } elseif {$index > 0} {
                # overlapping nets get a shield on the track at either side, so that both see the same neighbours
                set below [expr {[info exists used([expr {$index - 1}])] ? $used([expr {$index - 1}]) : {}}]
                set next [expr {[info exists used([expr {$index + 1}])] ? $used([expr {$index + 1}]) : {}}]
                set above [expr {[info exists used([expr {$index + 2}])] ? $used([expr {$index + 2}]) : {}}]
                set left [expr {min($low($net), $low($other))}]
                set right [expr {max($high($net), $high($other))}]
                if {[fits $below $left $right] && [fits $spans $low($net) $high($net)] && [fits $next $low($other) $high($other)] && [fits $above $left $right]} {
                    set track($net) $index
                    set track($other) [expr {$index + 1}]
                    lappend used([expr {$index - 1}]) [list $left $right]
                    lappend used([expr {$index + 2}]) [list $left $right]
                    lappend shields [list [expr {$index - 1}] $left $right] [list [expr {$index + 2}] $left $right]
                    set count [expr {max($count, $index + 3)}]
                    break
                }
            }
            incr index
        }
        foreach name [concat $net $other] {
            lappend used($track($name)) [list $low($name) $high($name)]
            set count [expr {max($count, $track($name) + 1)}]
        }
    }

    # pins of one net closer than a via pitch share the via of their left neighbour
    set base [expr {$top + 1.5}]
    set last {}
    foreach item [lsort -index 0 [lsort -real -index 1 $pins]] {
        lassign $item net x from
        set to [expr {$base + $track($net) * $track_pitch}]
        set reach $to
        if {[info exists track([flip $net])]} {
            set reach [expr {max($to, $base + $track([flip $net]) * $track_pitch)}]
        }
        paint_box m2 [expr {$x - 0.1}] $from [expr {$x + 0.1}] $reach
        if {[lindex $last 0] eq $net && $x - [lindex $last 1] < 0.5} {
            paint_box m2 [lindex $last 1] [expr {$to - 0.145}] $x [expr {$to + 0.145}]
        } else {
            via2 $x $to
            set last [list $net $x]
        }
    }
    foreach net [array names low] {
        lappend tracks [list $net [expr {$base + $track($net) * $track_pitch}] $low($net) $high($net)]
    }

    # shields, tied to vss where vss pins pass under them or a shield riser crosses them
    foreach shield $shields {
        lassign $shield index left right
        set y [expr {$base + $index * $track_pitch}]
        set last -1e9
        foreach x $shield_risers {
            if {$x > $left && $x < $right} {
                via3 $x $y
                set last $x
            }
        }
        foreach item [lsort -real -index 1 $pins] {
            lassign $item net x from
            if {$net eq "vss" && $x > $left - 0.2 && $x < $right + 0.2 && $from < $y && $y < $base + $track(vss) * $track_pitch && $x - $last > 0.5} {
                via2 $x $y
                set last $x
            }
        }
        if {$last > -1e9} {
            paint_box m3 [expr {$left - 0.4}] [expr {$y - 0.2}] [expr {$right + 0.4}] [expr {$y + 0.2}]
        }
    }
    set pins {}
    set row [expr {$base + $count * $track_pitch + $row_gap}]
    set top $row
}

# trunks in the middle join the tracks of one net in different channels
set order {reset_b_l set_b_l vss vdd set_b_h reset_b_h}
set index 0
foreach net $order {
    set trunk($net) [expr {($index - ([llength $order] - 1) / 2.0) * $trunk_pitch}]
    incr index
}
set middle [expr {[llength $order] * $trunk_pitch / 2.0}]

# The preamplifier outputs rise on metal4 over their cascodes, straight from the loads to the latch
# inputs, with a vss riser between the two of a pair.
set shield_risers {}
foreach sign {-1 1} s {l h} {
    set riser_x(pre_n_$s) [expr {$sign * ($riser - $trunk_pitch)}]
    set riser_x(pre_p_$s) [expr {$sign * ($riser + $trunk_pitch)}]
    lappend shield_risers [expr {$sign * $riser}]
}

set row 0
set top 0
set pins {}
set tracks {}
set queue {}

proc start_row {} {
    global cursor middle
    set cursor(low) [expr {-$middle}]
    set cursor(high) $middle
}

# load strings
start_row
set heights {}
foreach half {low high} s {l h} {
    lappend heights [resistors pre_n_$s pre_p_$s]
}
place_row $heights
channel

# preamplifiers, the input pairs next to each other so that the load wiring stays short
# Each pair is drawn as BBAAAABB, which puts sources at both ends, so that the dummies sit
# on the tail and both drains carry the same diffusion. The load fingers take the middle.
if {$pair_fingers % 4} {
    error "pair_fingers must be a multiple of 4"
}
start_row
set heights {}
foreach half {low high} s {l h} reference {vlo vhi} model [list $pair_low_model $pair_high_model] w [list $pair_low_w $pair_high_w] decap_w [list $decap_low_w $decap_high_w] decap_l [list $decap_low_l $decap_high_l] {
    set finger_w [expr {$w / double($pair_fingers)}]
    set strips [list tail_$s tail_$s]
    set gates [list tail_$s]
    for {set index 0} {$index < $pair_fingers / 4} {incr index} {
        lappend strips cas_p_$s tail_$s cas_n_$s tail_$s cas_n_$s tail_$s cas_p_$s tail_$s
        lappend gates $reference $reference load load load load $reference $reference
    }
    lappend strips tail_$s
    lappend gates tail_$s
    lappend heights [mosfet $model $finger_w $pair_l $strips $gates vdd]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l [list pre_n_$s cas_n_$s] vss vdd]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8_lvt $cascode_w $cascode_l [list cas_p_$s pre_p_$s] vss vdd 1]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $decap_w $decap_l [list vdd vdd] cas_n_$s vdd]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $decap_w $decap_l [list vdd vdd] cas_p_$s vdd 1]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $tail_w $tail_l [list vdd tail_$s] vbp vdd]
}
place_row $heights
channel

# clock inverters, kick cancellation and the StrongARM latches
# Each latch core is drawn as one block, pfets above and nfets below, mirrored about its
# cross-coupled pairs, so that lat_p and lat_n are mirror images on one track between the two
# rows. Every femtofarad of wiring on a latch node delays a 2 mV decision at ss by about
# 0.2 ns, so those wires are kept to a few microns.

# a gate leaves at one contact through a stub to a via at x, and the other contact gets a patch
proc core_gate {def x y contact via} {
    lassign [ring $def] left bottom right upper
    set top [expr {$y + $upper - 0.51}]
    set low [expr {$y + $bottom + 0.51}]
    if {$contact eq "top"} {
        set used $top
        set spare $low
    } else {
        set used $low
        set spare $top
    }
    paint_box m1 [expr {min($x, $via - 0.13)}] [expr {$used - 0.115}] [expr {max($x, $via + 0.13)}] [expr {$used + 0.115}]
    via1 $via $used
    paint_box m1 [expr {$x - 0.25}] [expr {$spare - 0.115}] [expr {$x + 0.25}] [expr {$spare + 0.115}]
    return $used
}

proc core_place {def x y} {
    place $def $x $y
    note_well $def $x $y
}

proc wire {x y1 y2} {
    paint_box m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc track {y x1 x2} {
    paint_box m3 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.2}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.2}]
}

# a strip or gate at x wired down or up to a track at y
proc drop {x from to} {
    wire $x $from $to
    via2 $x $to
}

# ring tap at a bottom corner, wired down
proc tap_down {x y} {
    set x [grid $x]
    set y [grid $y]
    box values [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    kit_draw mcon_draw
    paint_box m1 [expr {$x - 0.13}] [expr {$y - 0.5}] [expr {$x + 0.13}] $y
    via1 $x [expr {$y - 0.5}]
    return [expr {$y - 0.5}]
}

proc latch_core {} {
    global queue half s latch_p_w latch_n_w reset_w set_n_w set_p_w switch_l latch_in_w latch_in_l core
    set core(cross_p) [generate sky130_fd_pr__pfet_01v8 w $latch_p_w l $switch_l nf 1 guard 1]
    set core(cross_n) [generate sky130_fd_pr__nfet_01v8 w $latch_n_w l $switch_l nf 1 guard 1]
    set core(reset) [generate sky130_fd_pr__nfet_01v8 w $reset_w l $switch_l nf 1 guard 1]
    set core(set_n) [generate sky130_fd_pr__nfet_01v8 w $set_n_w l $switch_l nf 1 guard 1]
    set core(set_p) [generate sky130_fd_pr__pfet_01v8 w $set_p_w l $switch_l nf 1 guard 1]
    set core(input) [generate sky130_fd_pr__pfet_01v8 w $latch_in_w l $latch_in_l nf 1 guard 1]

    # the offsets in draw_latch_core hold for single fingers of l = 0.15 in 1.58 um rings,
    # nfets no wider than 1 um and pfets of exactly 2 um
    foreach name {cross_p cross_n reset set_n set_p} {
        lassign [ring $core($name)] left bottom right upper
        set height [expr {[string match *pfet* $core($name)] ? 1.83 : 1.285}]
        if {abs($right - $left - 1.58) > 0.001 || $upper > $height + 0.001 || ([string match *pfet* $core($name)] && $upper < $height - 0.001)} {
            error "latch core: $core($name) does not fit the block's plan"
        }
    }
    lappend queue [list draw_latch_core $half $s]
    return $core(height)
}

# vertical plan of the block from its bottom, in um
set core(clkb) 0.5
set core(vss) 1.3
set core(lower) 3.6
set core(lat) 5.5
set core(arm) 6.3
set core(upper) 8.73
set core(height) 10.56
set core(half) 11.5

proc draw_latch_core {s} {
    global core half ceiling top latch_in_l
    set x0 [advance -$core(half) $core(half)]
    set y0 [expr {$ceiling - $core(height)}]
    set lower [expr {$y0 + $core(lower)}]
    set upper [expr {$y0 + $core(upper)}]
    set lat [expr {$y0 + $core(lat)}]
    set arm [expr {$y0 + $core(arm)}]
    set vss_track [expr {$y0 + $core(vss)}]
    set clkb_track [expr {$y0 + $core(clkb)}]
    set towards_middle [expr {$half eq "high" ? -1 : 1}]

    foreach side {p n} {
        set sign [expr {$side eq "p" ? $towards_middle : -$towards_middle}]
        set out [expr {$side eq "p" ? "set_b_$s" : "reset_b_$s"}]
        set input [expr {$side eq "p" ? "pre_n_$s" : "pre_p_$s"}]
        # The gate stubs of the two pairs cross the axis, so one pair takes the bottom contacts and the
        # other the top ones. Both gate verticals then run over the full height, which keeps them equal.
        set contact [expr {$side eq "p" ? "bottom" : "top"}]
        set x [list apply {{x0 sign offset} {expr {$x0 + $sign * $offset}}} $x0 $sign]

        # cross-coupled pair, drains on one vertical, gates on another beside the axis
        set xc [{*}$x 1.39]
        core_place $core(cross_p) $xc $upper
        core_place $core(cross_n) $xc $lower
        set gate_x [{*}$x -0.4]
        core_gate $core(cross_p) $xc $upper $contact $gate_x
        core_gate $core(cross_n) $xc $lower $contact $gate_x
        lassign [ring $core(cross_n)] left bottom right nup
        lassign [ring $core(cross_p)] left pbottom right pup
        wire $gate_x [expr {$lower + $bottom + 0.33}] [expr {$upper + $pup - 0.33}]
        via2 $gate_x $lat
        set drain [{*}$x 1.17]
        via1 $drain $upper
        via1 $drain $lower
        wire $drain $lower $upper
        via2 $drain $lat
        set source [{*}$x 1.61]
        via1 $source $upper
        drop $source $upper $arm
        via1 $source $lower
        drop $source $lower $vss_track
        tap_via [{*}$x 2.18] [expr {$upper + $pup}]
        pin vdd [{*}$x 2.18] [expr {$upper + $pup + 0.5}]
        drop [{*}$x 2.18] [tap_down [{*}$x 2.18] [expr {$lower + $bottom}]] $vss_track

        # latch node reset
        set xr [{*}$x 3.57]
        core_place $core(reset) $xr $lower
        lassign [ring $core(reset)] left rbottom right rup
        set clock_x [{*}$x 4.96]
        set clock_y [core_gate $core(reset) $xr $lower bottom $clock_x]
        drop $clock_x $clock_y $clkb_track
        via1 [{*}$x 3.35] $lower
        drop [{*}$x 3.35] $lower $lat
        via1 [{*}$x 3.79] $lower
        drop [{*}$x 3.79] $lower $vss_track
        drop [{*}$x 4.36] [tap_down [{*}$x 4.36] [expr {$lower + $rbottom}]] $vss_track

        # latch input
        lassign [ring $core(input)] left ibottom iright iup
        set xi [{*}$x [expr {2.78 + $iright}]]
        core_place $core(input) $xi $upper
        set gate [expr {$upper + $iup - 0.51}]
        paint_box m1 [expr {$xi - 0.13}] $gate [expr {$xi + 0.13}] [expr {$gate + 0.35}]
        via1 $xi [expr {$gate + 0.35}]
        pin $input $xi [expr {$gate + 0.35}]
        set pitch [expr {0.5 * ($latch_in_l + 0.29)}]
        via1 [expr {$xi - $sign * $pitch}] $upper
        drop [expr {$xi - $sign * $pitch}] $upper $arm
        via1 [expr {$xi + $sign * $pitch}] $upper
        pin latch_tail_$s [expr {$xi + $sign * $pitch}] $upper
        tap_via [expr {$xi + $sign * $iright}] [expr {$upper + $iup}]
        pin vdd [expr {$xi + $sign * $iright}] [expr {$upper + $iup + 0.5}]

        # set or reset inverter, stacked, its gate on the latch track and its output straight up
        set xs [{*}$x 6.35]
        core_place $core(set_p) $xs $upper
        core_place $core(set_n) $xs $lower
        lassign [ring $core(set_n)] left sbottom right sup
        set gate_s [{*}$x 4.96]
        set gate_top [core_gate $core(set_p) $xs $upper bottom $gate_s]
        set gate_bottom [core_gate $core(set_n) $xs $lower top $gate_s]
        wire $gate_s $gate_bottom $gate_top
        via2 $gate_s $lat
        set output [{*}$x 6.13]
        via1 $output $upper
        via1 $output $lower
        wire $output $lower $upper
        pin $out $output $upper
        via1 [{*}$x 6.57] $upper
        pin vdd [{*}$x 6.57] $upper
        via1 [{*}$x 6.57] $lower
        drop [{*}$x 6.57] $lower $vss_track
        tap_via [{*}$x 7.14] [expr {$upper + $pup}]
        pin vdd [{*}$x 7.14] [expr {$upper + $pup + 0.5}]
        drop [{*}$x 7.14] [tap_down [{*}$x 7.14] [expr {$lower + $sbottom}]] $vss_track

        # arm reset
        set xa [{*}$x 8.53]
        core_place $core(reset) $xa $lower
        set clock_a [{*}$x 9.92]
        drop $clock_a [core_gate $core(reset) $xa $lower bottom $clock_a] $clkb_track
        via1 [{*}$x 8.31] $lower
        drop [{*}$x 8.31] $lower $arm
        via1 [{*}$x 8.75] $lower
        drop [{*}$x 8.75] $lower $vss_track
        drop [{*}$x 9.32] [tap_down [{*}$x 9.32] [expr {$lower + $rbottom}]] $vss_track

        # tracks, and the risers beyond the block's end, clkb only on the side of the clock inverter
        track $lat [{*}$x 0.4] [{*}$x 4.96]
        track $arm [{*}$x 1.61] [{*}$x 8.31]
        via2 [{*}$x 10.6] $vss_track
        pin vss [{*}$x 10.6] $vss_track
        if {$side eq "n"} {
            via2 [{*}$x 11.2] $clkb_track
            pin clkb_$s [{*}$x 11.2] $clkb_track
        }
    }
    track $vss_track [expr {$x0 - 10.6}] [expr {$x0 + 10.6}]
    track $clkb_track [expr {$x0 - 11.2}] [expr {$x0 + 11.2}]
    set top [expr {max($top, $upper + 1.83 + 0.5)}]
}

start_row
set heights {}
foreach half {low high} s {l h} {
    lappend heights [latch_core]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $kick_w $kick_l [list clkb_$s clkb_$s] pre_p_$s vss]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $kick_w $kick_l [list clkb_$s clkb_$s] pre_n_$s vss 1]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $latch_tail_w $switch_l [list vdd latch_tail_$s] clkb_$s vdd 1]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $clock_p_w $switch_l [list vdd clkb_$s] clk vdd]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $clock_n_w $switch_l [list vss clkb_$s] clk vss]
}
set wide_gap $device_gap
set device_gap $latch_gap
place_row $heights
set device_gap $wide_gap
channel

# SR latches and output inverters
# Each SR latch is a block like the latch core, its cross-coupled pair beside the axis, so that
# q and qb stay on one short track. The stacked nfets and the output inverter sit under the
# pfets that share their gate or drain.
proc sr_latch {} {
    global queue half s sr_w out_n_w out_p_w switch_l sr
    set sr(pfet) [generate sky130_fd_pr__pfet_01v8 w $sr_w l $switch_l nf 1 guard 1]
    set sr(nfet) [generate sky130_fd_pr__nfet_01v8 w $sr_w l $switch_l nf 1 guard 1]
    set sr(out_n) [generate sky130_fd_pr__nfet_01v8 w $out_n_w l $switch_l nf 1 guard 1]
    set sr(out_p) [generate sky130_fd_pr__pfet_01v8 w $out_p_w l $switch_l nf 1 guard 1]
    foreach name {pfet nfet out_n out_p} {
        lassign [ring $sr($name)] left bottom right upper
        set height [expr {$name eq "out_p" ? 1.83 : ($name eq "pfet" ? 1.33 : 1.285)}]
        if {abs($right - $left - 1.58) > 0.001 || abs($upper - $height) > 0.001} {
            error "SR latch: $sr($name) does not fit the block's plan"
        }
    }
    lappend queue [list draw_sr_latch $half $s]
    return $sr(height)
}

# vertical plan of the block from its bottom, in um
set sr(vss) 0.5
set sr(lower) 2.8
set sr(stack) 4.7
set sr(node) 5.5
set sr(upper) 7.93
set sr(height) 9.76
set sr(half) 8.6

proc draw_sr_latch {s} {
    global sr half ceiling top
    set x0 [advance -$sr(half) $sr(half)]
    set y0 [expr {$ceiling - $sr(height)}]
    set lower [expr {$y0 + $sr(lower)}]
    set upper [expr {$y0 + $sr(upper)}]
    set stack [expr {$y0 + $sr(stack)}]
    set node [expr {$y0 + $sr(node)}]
    set vss_track [expr {$y0 + $sr(vss)}]
    set towards_middle [expr {$half eq "high" ? -1 : 1}]
    set out [expr {$s eq "l" ? "lo" : "hi"}]
    lassign [ring $sr(pfet)] left pbottom right pup
    lassign [ring $sr(nfet)] left nbottom right nup
    lassign [ring $sr(out_p)] left obottom right oup

    foreach side {q qb} {
        set sign [expr {$side eq "q" ? $towards_middle : -$towards_middle}]
        set own ${side}_$s
        set input [expr {$side eq "q" ? "set_b_$s" : "reset_b_$s"}]
        set output [expr {$side eq "q" ? "${out}b" : $out}]
        set contact [expr {$side eq "q" ? "bottom" : "top"}]
        set x [list apply {{x0 sign offset} {expr {$x0 + $sign * $offset}}} $x0 $sign]

        # cross-coupled pfet and the lower nfet of the stack, gates beside the axis
        set xc [{*}$x 1.39]
        core_place $sr(pfet) $xc $upper
        core_place $sr(nfet) $xc $lower
        set gate_x [{*}$x -0.4]
        core_gate $sr(pfet) $xc $upper $contact $gate_x
        core_gate $sr(nfet) $xc $lower $contact $gate_x
        wire $gate_x [expr {$lower + $nbottom + 0.33}] [expr {$upper + $pup - 0.33}]
        via2 $gate_x $node
        via1 [{*}$x 1.17] $upper
        drop [{*}$x 1.17] $upper $node
        via1 [{*}$x 1.61] $upper
        pin vdd [{*}$x 1.61] $upper
        via1 [{*}$x 1.17] $lower
        drop [{*}$x 1.17] $lower $vss_track
        via1 [{*}$x 1.61] $lower
        drop [{*}$x 1.61] $lower $stack
        tap_via [{*}$x 2.18] [expr {$upper + $pup}]
        pin vdd [{*}$x 2.18] [expr {$upper + $pup + 0.5}]
        drop [{*}$x 2.18] [tap_down [{*}$x 2.18] [expr {$lower + $nbottom}]] $vss_track

        # input pfet over the upper nfet of the stack, one gate vertical up to the channel
        set xi [{*}$x 4.17]
        core_place $sr(pfet) $xi $upper
        core_place $sr(nfet) $xi $lower
        set input_x [{*}$x 2.78]
        set gate_top [core_gate $sr(pfet) $xi $upper top $input_x]
        set gate_bottom [core_gate $sr(nfet) $xi $lower top $input_x]
        wire $input_x $gate_bottom $gate_top
        pin $input $input_x $gate_top
        via1 [{*}$x 3.95] $upper
        via1 [{*}$x 3.95] $lower
        wire [{*}$x 3.95] $lower $upper
        via2 [{*}$x 3.95] $node
        via1 [{*}$x 4.39] $upper
        pin vdd [{*}$x 4.39] $upper
        via1 [{*}$x 4.39] $lower
        drop [{*}$x 4.39] $lower $stack
        tap_via [{*}$x 4.96] [expr {$upper + $pup}]
        pin vdd [{*}$x 4.96] [expr {$upper + $pup + 0.5}]
        drop [{*}$x 4.96] [tap_down [{*}$x 4.96] [expr {$lower + $nbottom}]] $vss_track

        # output inverter, stacked
        set xo [{*}$x 6.75]
        core_place $sr(out_p) $xo $upper
        core_place $sr(out_n) $xo $lower
        set out_x [{*}$x 5.36]
        set gate_top [core_gate $sr(out_p) $xo $upper bottom $out_x]
        set gate_bottom [core_gate $sr(out_n) $xo $lower top $out_x]
        wire $out_x $gate_bottom $gate_top
        via2 $out_x $node
        via1 [{*}$x 6.53] $upper
        via1 [{*}$x 6.53] $lower
        wire [{*}$x 6.53] $lower $upper
        if {$side eq "qb"} {
            pin $output [{*}$x 6.53] $upper
        }
        via1 [{*}$x 6.97] $upper
        pin vdd [{*}$x 6.97] $upper
        via1 [{*}$x 6.97] $lower
        drop [{*}$x 6.97] $lower $vss_track
        tap_via [{*}$x 7.54] [expr {$upper + $oup}]
        pin vdd [{*}$x 7.54] [expr {$upper + $oup + 0.5}]
        drop [{*}$x 7.54] [tap_down [{*}$x 7.54] [expr {$lower + $nbottom}]] $vss_track

        track $node [{*}$x 0.4] [{*}$x 5.36]
        track $stack [{*}$x 1.61] [{*}$x 4.39]
        via2 [{*}$x 8.2] $vss_track
        pin vss [{*}$x 8.2] $vss_track
    }
    track $vss_track [expr {$x0 - 8.2}] [expr {$x0 + 8.2}]
    set top [expr {max($top, $upper + $oup + 0.5)}]
}

start_row
set heights {}
foreach half {low high} s {l h} {
    lappend heights [sr_latch]
}
place_row $heights
channel

# tracks, with a via down to the trunk where the net has one
foreach item $tracks {
    lassign $item net y low high
    lappend seen($net) $y
    if {[info exists trunk($net)]} {
        via2 $trunk($net) $y
    }
    if {[info exists riser_x($net)]} {
        via3 $riser_x($net) $y
    }
    paint_box m3 [expr {$low - 0.4}] [expr {$y - 0.2}] [expr {$high + 0.4}] [expr {$y + 0.2}]
}
foreach net [array names trunk] {
    set x $trunk($net)
    set ys $seen($net)
    paint_box m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}

# preamplifier output risers, and the vss riser between them, which also reaches the shields
set ys {}
foreach net [array names riser_x] {
    set x $riser_x($net)
    set bottom [tcl::mathfunc::min {*}$seen($net)]
    set upper [tcl::mathfunc::max {*}$seen($net)]
    lappend ys $bottom $upper
    paint_box m4 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$upper + 0.2}]
}
set bottom [expr {[tcl::mathfunc::min {*}$ys] - $track_pitch}]
set upper [expr {[tcl::mathfunc::max {*}$ys] + $track_pitch}]
foreach x $shield_risers {
    paint_box m4 [expr {$x - 0.2}] [expr {$bottom - 0.2}] [expr {$x + 0.2}] [expr {$upper + 0.2}]
    foreach item $tracks {
        lassign $item net y low high
        if {$net eq "vss" && $x > $low && $x < $high && $y > $bottom && $y < $upper} {
            via3 $x $y
        }
    }
}

# port labels, each on the track nearest the middle
set number 1
foreach net {vdd vss load vlo vhi clk vbp lo hi} {
    set best {}
    foreach item $tracks {
        lassign $item name y low high
        if {$name ne $net} {
            continue
        }
        set x [expr {max($low, min($high, 0.0))}]
        if {$best eq {} || abs($x) < abs([lindex $best 0])} {
            set best [list $x $y]
        }
    }
    lassign $best x y
    box values [grid [expr {$x - 0.3}]] [grid [expr {$y - 0.15}]] [grid [expr {$x + 0.3}]] [grid [expr {$y + 0.15}]]
    label $net c metal3
    port make $number
    incr number
}

select top cell
file mkdir [file join $root build layout]
gds write [file join $root build layout comparator.gds]
quit -noprompt
