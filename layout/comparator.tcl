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
set row_gap 2.0
set track_pitch 0.8
set trunk_pitch 1.0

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

proc place_row {heights} {
    global queue ceiling row half
    set ceiling [expr {$row + [tcl::mathfunc::max {*}$heights]}]
    foreach item $queue {
        set half [lindex $item 1]
        [lindex $item 0] {*}[lrange $item 2 end]
    }
    set queue {}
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
    lassign [ring $def] left bottom right upper
    set x [advance $bottom $upper]
    set y [expr {$ceiling + $left}]
    place $def $x $y 90

    # segment pitch and end pad centres as the kit draws them
    set pitch 1.17
    set end [expr {$load_l / 2.0 + 0.9975}]
    set sign [expr {$half eq "high" ? -1 : 1}]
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
    global pins top track_pitch tracks row row_gap trunk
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
        if {[info exists trunk($net)]} {
            set low($net) [expr {min($low($net), $trunk($net))}]
            set high($net) [expr {max($high($net), $trunk($net))}]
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

    # shields, tied to vss where vss pins pass under them
    foreach shield $shields {
        lassign $shield index left right
        set y [expr {$base + $index * $track_pitch}]
        set last -1e9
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
set order {reset_b_l set_b_l pre_p_l pre_n_l vss vdd pre_n_h pre_p_h set_b_h reset_b_h}
set index 0
foreach net $order {
    set trunk($net) [expr {($index - ([llength $order] - 1) / 2.0) * $trunk_pitch}]
    incr index
}
set middle [expr {[llength $order] * $trunk_pitch / 2.0}]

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
foreach half {low high} s {l h} reference {vlo vhi} model [list $pair_low_model $pair_high_model] w [list $pair_low_w $pair_high_w] {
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
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $tail_w $tail_l [list vdd tail_$s] vbp vdd]
}
place_row $heights
channel

# clock inverters, kick cancellation and the StrongARM latches
# Each latch is mirrored about its input devices, with the set and reset inverters at its
# ends, so that both sides of the latch see the same wiring. The latch inputs have no dummies,
# because Magic gives a shared end diffusion to one device only, which left 0.3 um2 more
# junction on one arm and 2 mV of offset.
proc latch_side {side} {
    global latch_p_w latch_n_w reset_w set_n_w set_p_w switch_l s
    set devices [list \
        [list sky130_fd_pr__pfet_01v8 $latch_p_w [list arm_p_$s lat_p_$s] lat_n_$s vdd] \
        [list sky130_fd_pr__nfet_01v8 $latch_n_w [list lat_p_$s vss] lat_n_$s vss] \
        [list sky130_fd_pr__nfet_01v8 $reset_w [list lat_p_$s vss] clkb_$s vss] \
        [list sky130_fd_pr__nfet_01v8 $reset_w [list arm_p_$s vss] clkb_$s vss] \
        [list sky130_fd_pr__nfet_01v8 $set_n_w [list set_b_$s vss] lat_p_$s vss] \
        [list sky130_fd_pr__pfet_01v8 $set_p_w [list set_b_$s vdd] lat_p_$s vdd]]
    set heights {}
    if {$side eq "p"} {
        foreach device [lreverse $devices] {
            lassign $device model w strips gate body
            lappend heights [mosfet $model $w $switch_l $strips $gate $body]
        }
    } else {
        foreach device $devices {
            lassign $device model w strips gate body
            lappend heights [mosfet $model $w $switch_l [lreverse [lmap net $strips {flip $net}]] [flip $gate] $body 1]
        }
    }
    return $heights
}

start_row
set heights {}
foreach half {low high} s {l h} {
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $clock_n_w $switch_l [list clkb_$s vss] clk vss]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $clock_p_w $switch_l [list clkb_$s vdd] clk vdd]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $kick_w $kick_l [list clkb_$s clkb_$s] pre_p_$s vss]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $kick_w $kick_l [list clkb_$s clkb_$s] pre_n_$s vss 1]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $latch_tail_w $switch_l [list latch_tail_$s vdd] clkb_$s vdd]
    lappend heights {*}[latch_side p]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $latch_in_w $latch_in_l [list arm_n_$s latch_tail_$s arm_p_$s] [list pre_p_$s pre_n_$s] vdd]
    lappend heights {*}[latch_side n]
}
place_row $heights
channel

# SR latches and output inverters
start_row
set heights {}
foreach half {low high} s {l h} out {lo hi} {
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $sr_w $switch_l [list q_$s vdd] set_b_$s vdd]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $sr_w $switch_l [list q_$s vdd] qb_$s vdd]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $sr_w $switch_l [list q_$s q_stack_$s] set_b_$s vss]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $sr_w $switch_l [list q_stack_$s vss] qb_$s vss]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $sr_w $switch_l [list qb_$s vdd] reset_b_$s vdd]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $sr_w $switch_l [list qb_$s vdd] q_$s vdd]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $sr_w $switch_l [list qb_$s qb_stack_$s] reset_b_$s vss]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $sr_w $switch_l [list qb_stack_$s vss] q_$s vss]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $out_n_w $switch_l [list $out vss] qb_$s vss]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $out_p_w $switch_l [list $out vdd] qb_$s vdd]
    lappend heights [mosfet sky130_fd_pr__nfet_01v8 $out_n_w $switch_l [list ${out}b vss] q_$s vss]
    lappend heights [mosfet sky130_fd_pr__pfet_01v8 $out_p_w $switch_l [list ${out}b vdd] q_$s vdd]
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
    paint_box m3 [expr {$low - 0.4}] [expr {$y - 0.2}] [expr {$high + 0.4}] [expr {$y + 0.2}]
}
foreach net [array names trunk] {
    set x $trunk($net)
    set ys $seen($net)
    paint_box m2 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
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
