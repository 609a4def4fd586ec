# Layout of tia_cg, written to build/gds/tia_cg.gds (run from the project root)

source [file join [file dirname [info script]] draw.tcl]

# Sizes from ip/tia_cg.spice. w is one finger.
set XM2 {w 7 l 0.35 nf 4}
set XM1 {w 9 l 8 nf 4}
set XMP {w 10 l 4 nf 8}
set XRS {l 32 nx 4}
set XRL {l 309.3 nx 12}

# Floorplan, um
set ring_margin 0.8
set ring_gap 2.4
set device_gap 1.6
set bus_width 0.5

# XRL turns back to end beside its start, XRS likewise
if {[dict get $XRL nx] % 2 != 0 || [dict get $XRS nx] % 2 != 0} {
    error "XRL and XRS are routed for an even number of stripes"
}

# Source and drain stripes, and gates, of a device centred on x
proc stripe_x {parameters x k} {
    dict with parameters {}
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc gate_x {parameters x j} {
    dict with parameters {}
    return [expr {$x + ($j - ($nf - 1) / 2.0) * ($l + 0.29)}]
}

# The outer stripes and every second one (sources), or the others (drains)
proc stripes {parameters kind} {
    set found {}
    for {set k [expr {$kind eq "source" ? 0 : 1}]} {$k <= [dict get $parameters nf]} {incr k 2} {
        lappend found $k
    }
    return $found
}

# Joins the poly contacts of every finger on one side (1 top, -1 bottom) and
# returns the bar's y
proc gate_bar {parameters x y side pitch_to_contact} {
    dict with parameters {}
    set bar_y [expr {$y + $side * ($w / 2.0 + $pitch_to_contact)}]
    hwire m1 [expr {[gate_x $parameters $x 0] - $l / 2.0 + 0.02}] \
        [expr {[gate_x $parameters $x [expr {$nf - 1}]] + $l / 2.0 - 0.02}] $bar_y 0.23
    return $bar_y
}

# A metal2 bus across the stripes numbered in $stripes, with a via on each
proc stripe_bus {parameters x y stripes {extend_left 0} {extend_right 0}} {
    global bus_width
    set first [stripe_x $parameters $x [lindex $stripes 0]]
    set last [stripe_x $parameters $x [lindex $stripes end]]
    hwire m2 [expr {$first - 0.2 - $extend_left}] [expr {$last + 0.2 + $extend_right}] $y $bus_width
    foreach k $stripes {
        stack [stripe_x $parameters $x $k] $y m1 m2
    }
}

# Devices
snap internal
drc off
lassign [device tia_cg_m2 sky130_fd_pr__nfet_01v8_lvt [concat $XM2 guard 0]] m2_hw m2_hh
lassign [device tia_cg_m1 sky130_fd_pr__nfet_01v8 [concat $XM1 guard 0]] m1_hw m1_hh
lassign [device tia_cg_mp sky130_fd_pr__pfet_01v8 [concat $XMP guard 0]] mp_hw mp_hh
set rs_stripe [snake_stripe [dict get $XRS l] [dict get $XRS nx]]
set rl_stripe [snake_stripe [dict get $XRL l] [dict get $XRL nx]]
lassign [device tia_cg_rs sky130_fd_pr__res_high_po_1p41 \
    [list w 1.41 l $rs_stripe nx [dict get $XRS nx] snake 1 guard 0]] rs_hw rs_hh
lassign [device tia_cg_rl sky130_fd_pr__res_high_po_1p41 \
    [list w 1.41 l $rl_stripe nx [dict get $XRL nx] snake 1 guard 0]] rl_hw rl_hh

load tia_cg -silent
box values 0 0 0 0

# Bottom row: XRS, then XM1 and XM2 side by side, all on one centre line
set row1_hh [expr {max($rs_hh, $m1_hh, $m2_hh)}]
set y1 [expr {$row1_hh + $ring_margin}]
set rs_x [expr {$rs_hw + $ring_margin}]
place tia_cg_rs $rs_x $y1
ring ptap 0 0 [expr {2 * $rs_x}] [expr {2 * $y1}]

set row1_left [expr {2 * $rs_x + $ring_gap}]
set m1_x [expr {$row1_left + $ring_margin + $m1_hw}]
set m2_x [expr {$m1_x + $m1_hw + $device_gap + $m2_hw}]
set row1_right [expr {$m2_x + $m2_hw + $ring_margin}]
place tia_cg_m1 $m1_x $y1
place tia_cg_m2 $m2_x $y1
ring ptap $row1_left 0 $row1_right [expr {2 * $y1}]

# Top row: XMP in its VDD well, right-aligned over XM2
set row2_bottom [expr {2 * $y1 + $ring_gap + 0.6}]
set y2 [expr {$row2_bottom + $ring_margin + $mp_hh}]
set mp_x [expr {$row1_right - $ring_margin - $mp_hw}]
place tia_cg_mp $mp_x $y2
set row2_top [expr {$y2 + $mp_hh + $ring_margin}]
ring nwell [expr {$mp_x - $mp_hw - $ring_margin}] $row2_bottom $row1_right $row2_top

# Right column: XRL
set rl_left [expr {$row1_right + $ring_gap + 0.6}]
set rl_x [expr {$rl_left + $ring_margin + $rl_hw}]
set rl_y [expr {$rl_hh + $ring_margin}]
place tia_cg_rl $rl_x $rl_y
set rl_right [expr {$rl_x + $rl_hw + $ring_margin}]
ring ptap $rl_left 0 $rl_right [expr {2 * $rl_y}]

# XM1: drains on EL, sources on SINK, gate bar below
set el_y [expr {$y1 + 2.0}]
set low_y [expr {$y1 - 2.0}]
stripe_bus $XM1 $m1_x $el_y [stripes $XM1 drain]
stripe_bus $XM1 $m1_x $low_y [stripes $XM1 source]
set nb_y [gate_bar $XM1 $m1_x $y1 -1 0.275]
vwire m1 $m1_x $nb_y -1.2 0.3
stack $m1_x -1.2 m1 m2
hwire m2 [expr {$m1_x - 2.0}] $m1_x -1.2 $bus_width
label_at NB_SINK m2 [expr {$m1_x - 1.5}] -1.2

# XM2: sources on EL, drains on OUT, gate bar above
hwire m2 [stripe_x $XM1 $m1_x 1] [stripe_x $XM2 $m2_x [dict get $XM2 nf]] $el_y $bus_width
foreach k [stripes $XM2 source] {
    stack [stripe_x $XM2 $m2_x $k] $el_y m1 m2
}
label_at EL m2 $m1_x $el_y
stripe_bus $XM2 $m2_x $low_y [stripes $XM2 drain]
set gate_y [gate_bar $XM2 $m2_x $y1 1 0.275]
gate_bar $XM2 $m2_x $y1 -1 0.275
set gate_x [gate_x $XM2 $m2_x [expr {[dict get $XM2 nf] - 1}]]
vwire m1 $gate_x $gate_y [expr {2 * $y1 + 1.2}] 0.3
stack $gate_x [expr {2 * $y1 + 1.2}] m1 m2
hwire m2 [expr {$gate_x - 3.0}] $gate_x [expr {2 * $y1 + 1.2}] $bus_width
label_at GATE m2 [expr {$gate_x - 2.5}] [expr {2 * $y1 + 1.2}]

# XMP: sources on VDD, drains on OUT, gate bar above
set vdd_y [expr {$y2 + 2.5}]
set out_y [expr {$y2 - 2.5}]
set mp_nf [dict get $XMP nf]
set mp_left [expr {$mp_x - $mp_hw - $ring_margin}]
lassign [snake_ends $rl_x $rl_y $rl_hw $rl_hh [dict get $XRL nx]] rl_first rl_end_y rl_last
stripe_bus $XMP $mp_x $vdd_y [stripes $XMP source] [expr {[stripe_x $XMP $mp_x 0] - $mp_left + 0.4}] \
    [expr {$rl_last + 0.5 - [stripe_x $XMP $mp_x $mp_nf]}]
stack $mp_left $vdd_y li m2
stack $row1_right $vdd_y li m2
label_at VDD m2 [expr {$mp_x + 1.0}] $vdd_y
stripe_bus $XMP $mp_x $out_y [stripes $XMP drain] 0 \
    [expr {$rl_first + 0.5 - [stripe_x $XMP $mp_x [expr {$mp_nf - 1}]]}]
label_at OUT m2 $mp_x $out_y
set pb_y [gate_bar $XMP $mp_x $y2 1 0.32]
vwire m1 $mp_x $pb_y [expr {$row2_top + 1.2}] 0.3
stack $mp_x [expr {$row2_top + 1.2}] m1 m2
hwire m2 $mp_x [expr {$mp_x + 2.0}] [expr {$row2_top + 1.2}] $bus_width
label_at PB_SRC m2 [expr {$mp_x + 1.5}] [expr {$row2_top + 1.2}]

# OUT between XM2 and XMP
set out_x [expr {$m2_x - 0.6}]
stack $out_x $low_y m2 m3
stack $out_x $out_y m2 m3
vwire m3 $out_x $low_y $out_y 0.4

# XRL: both ends at the bottom, OUT on the first stripe and VDD on the last
foreach {x y} [list $rl_first $out_y $rl_last $vdd_y] {
    stack $x $rl_end_y li m3
    stack $x $y m2 m3
    vwire m3 $x $rl_end_y $y 0.4
}

# XRS: SINK on the first stripe, VSS on the last, tied to the ring below it
lassign [snake_ends $rs_x $y1 $rs_hw $rs_hh [dict get $XRS nx]] rs_first rs_end_y rs_last
stack $rs_first $rs_end_y li m2
path m2 0.4 [list $rs_first $rs_end_y $rs_first $low_y [stripe_x $XM1 $m1_x 0] $low_y]
stack $rs_last $rs_end_y li m1
stack $rs_last 0 li m1
vwire m1 $rs_last 0 $rs_end_y 0.3
label_at VSS m1 $rs_last [expr {$rs_end_y / 2.0}]

file mkdir build/gds
gds write build/gds/tia_cg.gds
quit -noprompt
