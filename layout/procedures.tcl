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
