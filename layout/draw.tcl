# Drawing steps shared by the layout scripts (sourced, run from the project root)

# Magic reads a w = 1.41 snake as nx*l + 1.2 - 0.93*(nx - 1) um and a
# w = 0.35 snake (nx of 2 or more) as nx*l - 4.16 + 0.13*(nx - 1) um, so each
# stripe is drawn to make the extracted length equal the schematic's.
proc snake_stripe {total nx {width 1.41}} {
    if {$width == 0.35} {
        set ends -4.16
        set bend 0.13
    } else {
        set ends 1.2
        set bend -0.93
    }
    return [expr {round(($total - $ends - $bend * ($nx - 1)) / $nx * 100) / 100.0}]
}

# Contact centres of a snake placed at x y: the first stripe ends at the
# bottom, and the last at the bottom for even nx or at the top for odd nx
proc snake_ends {x y half_width half_height nx {width 1.41}} {
    set bottom [expr {$y - $half_height + 1.08}]
    set top [expr {$y + $half_height - 1.08}]
    return [list [expr {$x - $half_width + $width / 2.0}] $bottom \
        [expr {$x + $half_width - $width / 2.0}] [expr {$nx % 2 ? $top : $bottom}]]
}

proc um {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vwire {layer x y1 y2 width} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# A Manhattan path through the points x1 y1 x2 y2 ..., squared off at each end
proc path {layer width points} {
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $points]} {incr i 2} {
        lassign [lrange $points $i [expr {$i + 3}]] x1 y1 x2 y2
        rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
}

# A via stack from layer $from up to layer $to, centred on x y. The cut is
# sized in internal units, because rounding each edge can leave it under the
# kit's minimum, and the kit's via procedures then draw nothing.
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    for {set level [lsearch $levels $from]} {$level < [lsearch $levels $to]} {incr level} {
        set cut [lindex $cuts [expr {2 * $level}]]
        set half [um [expr {[lindex $cuts [expr {2 * $level + 1}]] / 2.0}]]
        box values [expr {[um $x] - $half}] [expr {[um $y] - $half}] [expr {[um $x] + $half}] [expr {[um $y] + $half}]
        sky130::${cut}_draw
    }
}

proc label_at {name layer x y} {
    global port_places
    box values [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    dict set port_places $name [list $layer $x $y]
}

# The labelled ports of a leaf, for the cell that places it
proc write_ports {cell} {
    global port_places
    file mkdir build/gds
    set channel [open build/gds/$cell.ports w]
    puts $channel [list set ports($cell) $port_places]
    close $channel
}

# One device in a cell of its own, drawn by the kit's generator. Returns its
# half width and half height.
proc device {cell kind parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${kind}_draw [dict merge [sky130::${kind}_defaults] $parameters]
    select top cell
    lassign [box values] x1 y1 x2 y2
    return [list [expr {max(-$x1, $x2) / 200.0}] [expr {max(-$y1, $y2) / 200.0}]]
}

proc place {cell x y {orientation ""}} {
    box values [um $x] [um $y] [um $x] [um $y]
    getcell $cell {*}$orientation child 0 0
}

proc ring {kind x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "ptap"} {
        sky130::subconn_guard_draw
    } else {
        sky130::nwell_draw
    }
}

# Source and drain stripes, and gates, of a device of nf fingers centred on x
proc stripe_x {l nf x k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc gate_x {l nf x j} {
    return [expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# A metal2 bus at y from x1 to x2, with a via down to metal1 at each x in $taps
proc bus {y x1 x2 taps} {
    global bus_width
    hwire m2 $x1 $x2 $y $bus_width
    foreach x $taps {
        stack $x $y m1 m2
    }
}
