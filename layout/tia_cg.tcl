# Layout of tia_cg, written to build/gds/tia_cg.gds (run from the project root)

source [file join [file dirname [info script]] draw.tcl]

# Sizes from ip/tia_cg.spice. w is one finger.
set XM2 {w 7 l 0.35 nf 4}
set XM1 {w 9 l 8 nf 4}
set XMP {w 10 l 4 nf 8}
set XRS {l 32 nx 4}
set XRL {l 323 nx 12}

# Low range
set XMPS {w 2.5 l 0.15 nf 2}
set XMPX {w 5 l 0.15 nf 2}
set XRX {l 33.2 nx 2}
set XMNX {w 2.5 l 0.15 nf 2}
set XM1X {w 9 l 8 nf 3}
set XRSX {l 42.9 nx 6}
set XMNC {w 2 l 0.15 nf 1}
set XRZX {w 0.35 l 49.7 nx 4}
set XCCX {w 10 l 10}

# Floorplan, um
set ring_margin 0.8
set ring_gap 2.4
set device_gap 1.6
set unit_gap 0.6
set bus_width 0.5

# Every resistor turns back to end beside its start
foreach resistor {XRL XRS XRX XRSX XRZX} {
    if {[dict get [set $resistor] nx] % 2 != 0} {
        error "$resistor is routed for an even number of stripes"
    }
}
# The switches have their own terminal on the middle stripe
foreach switch {XMPS XMPX XMNX} {
    if {[dict get [set $switch] nf] != 2} {
        error "$switch is routed for two fingers"
    }
}

# The generator spaces short gates by their contact heads, not by l
proc finger_pitch {l} {
    return [expr {max($l + 0.29, 0.48)}]
}

# Source and drain stripes, and gates, of a device centred on x, from its
# size dict (draw.tcl's stripe_x and gate_x take l and nf)
proc stripe_x {parameters x k} {
    dict with parameters {}
    return [expr {$x + ($k - $nf / 2.0) * [finger_pitch $l]}]
}

proc gate_x {parameters x j} {
    dict with parameters {}
    return [expr {$x + ($j - ($nf - 1) / 2.0) * [finger_pitch $l]}]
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

# A switch of two short fingers has one gate contact above (finger 1) and
# one below (finger 0), so a metal1 loop round one side (1 right, -1 left)
# joins them. Returns the top and the bottom contact.
proc switch_gate {parameters x y pitch_to_contact side} {
    dict with parameters {}
    set pad [expr {$w / 2.0 + $pitch_to_contact}]
    set half [expr {[finger_pitch $l] / 2.0}]
    set edge_x [expr {$x + $side * (2 * $half + 0.52)}]
    set top [list [expr {$x + $half}] [expr {$y + $pad}]]
    set bottom [list [expr {$x - $half}] [expr {$y - $pad}]]
    path m1 0.23 [list {*}$bottom $edge_x [lindex $bottom 1] $edge_x [lindex $top 1] {*}$top]
    return [concat $top $bottom]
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

# A snake at w = 1.41 unless the size dict gives the width
proc snake {cell values} {
    set width [expr {[dict exists $values w] ? [dict get $values w] : 1.41}]
    set stripe [snake_stripe [dict get $values l] [dict get $values nx] $width]
    set kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    return [device $cell $kind [list w $width l $stripe nx [dict get $values nx] snake 1 guard 0]]
}

# Devices
snap internal
drc off
lassign [device tia_cg_m2 sky130_fd_pr__nfet_01v8_lvt [concat $XM2 guard 0]] m2_hw m2_hh
lassign [device tia_cg_m1 sky130_fd_pr__nfet_01v8 [concat $XM1 guard 0]] m1_hw m1_hh
lassign [device tia_cg_m1x sky130_fd_pr__nfet_01v8 [concat $XM1X guard 0]] m1x_hw m1x_hh
lassign [device tia_cg_mnx sky130_fd_pr__nfet_01v8 [concat $XMNX guard 0]] mnx_hw mnx_hh
lassign [device tia_cg_mp sky130_fd_pr__pfet_01v8 [concat $XMP guard 0]] mp_hw mp_hh
lassign [device tia_cg_mps sky130_fd_pr__pfet_01v8 [concat $XMPS guard 0]] mps_hw mps_hh
lassign [device tia_cg_mpx sky130_fd_pr__pfet_01v8 [concat $XMPX guard 0]] mpx_hw mpx_hh
lassign [snake tia_cg_rs $XRS] rs_hw rs_hh
lassign [snake tia_cg_rsx $XRSX] rsx_hw rsx_hh
lassign [snake tia_cg_rl $XRL] rl_hw rl_hh
lassign [snake tia_cg_rx $XRX] rx_hw rx_hh
lassign [device tia_cg_mnc sky130_fd_pr__nfet_01v8 [concat $XMNC guard 0 botc 0]] mnc_hw mnc_hh
lassign [snake tia_cg_rzx $XRZX] rzx_hw rzx_hh
lassign [device tia_cg_ccx sky130_fd_pr__cap_mim_m3_1 $XCCX] ccx_hw ccx_hh

load tia_cg -silent
box values 0 0 0 0

# Bottom row: XRS and XRSX, then XMNX, XM1X, XM1 and XM2, all on one centre
# line. XM1X sits against XM1 so that the sink units share a gradient.
set mnx_offset 1.5
set row1_hh [expr {max($rs_hh, $rsx_hh, $m1_hh, $m1x_hh, $m2_hh, $mnx_offset + $mnx_hh)}]
set y1 [expr {$row1_hh + $ring_margin}]
set rs_x [expr {$rs_hw + $ring_margin}]
set rsx_x [expr {$rs_x + $rs_hw + $unit_gap + $rsx_hw}]
place tia_cg_rs $rs_x $y1
place tia_cg_rsx $rsx_x $y1
set resistors_right [expr {$rsx_x + $rsx_hw + $ring_margin}]
ring ptap 0 0 $resistors_right [expr {2 * $y1}]

set row1_left [expr {$resistors_right + $ring_gap}]
set loop_room 1.2
set mnx_x [expr {$row1_left + $ring_margin + $loop_room}]
set mnx_y [expr {$y1 + $mnx_offset}]
set m1x_x [expr {$mnx_x + $mnx_hw + $device_gap + $m1x_hw}]
set m1_x [expr {$m1x_x + $m1x_hw + $device_gap + $m1_hw}]
set m2_x [expr {$m1_x + $m1_hw + $device_gap + $m2_hw}]
set row1_right [expr {$m2_x + $m2_hw + $ring_margin}]
place tia_cg_mnx $mnx_x $mnx_y
place tia_cg_m1x $m1x_x $y1
place tia_cg_m1 $m1_x $y1
place tia_cg_m2 $m2_x $y1
ring ptap $row1_left 0 $row1_right [expr {2 * $y1}]

# Top row: XMP, then the switches XMPX over XMPS, in one VDD well
# right-aligned over XM2
set row2_bottom [expr {2 * $y1 + $ring_gap + 0.6}]
set y2 [expr {$row2_bottom + $ring_margin + $mp_hh}]
set vdd_y [expr {$y2 + 2.5}]
set out_y [expr {$y2 - 2.5}]
set switch_hw [expr {max($mps_hw, $mpx_hw)}]
set switch_x [expr {$row1_right - $ring_margin - $loop_room}]
set mps_y [expr {$out_y - 0.3}]
set mp_x [expr {$switch_x - $switch_hw - $device_gap - $mp_hw}]
place tia_cg_mp $mp_x $y2
place tia_cg_mpx $switch_x $vdd_y
place tia_cg_mps $switch_x $mps_y
set row2_top [expr {$y2 + $mp_hh + $ring_margin}]
set mp_left [expr {$mp_x - $mp_hw - $ring_margin}]
ring nwell $mp_left $row2_bottom $row1_right $row2_top

# Top left: XMNC and XRZX in a ring of their own. XMNC sits over XCCX and
# XRZX at the right-hand end, beside the column where tia_core taps EL, GATE
# and RANGE, so that the GATE track stays short.
set tap_column 10.0
set compensation_used [expr {$mp_left - $tap_column}]
set mnc_x [expr {$ring_margin + $loop_room + $mnc_hw}]
set rzx_x [expr {$compensation_used - $ring_margin - $rzx_hw}]
set rzx_y [expr {$row2_bottom + $ring_margin + $rzx_hh}]
if {$rzx_x - $rzx_hw < $mnc_x + $mnc_hw + $loop_room + $device_gap} {
    error "XRZX and XMNC need more room beside XMP"
}
place tia_cg_rzx $rzx_x $rzx_y
ring ptap 0 $row2_bottom $compensation_used [expr {$rzx_y + $rzx_hh + $ring_margin}]

# XCCX over XRS and XRSX, whose region has no metal3
set ccx_x [expr {$resistors_right / 2.0}]
place tia_cg_ccx $ccx_x $y1

# Right column: XRX beside XRL, both from the bottom of one ring
set rl_left [expr {$row1_right + $ring_gap + 0.6}]
set rx_x [expr {$rl_left + $ring_margin + $rx_hw}]
set rx_y [expr {$rx_hh + $ring_margin}]
set rl_x [expr {$rx_x + $rx_hw + $unit_gap + $rl_hw}]
set rl_y [expr {$rl_hh + $ring_margin}]
place tia_cg_rx $rx_x $rx_y
place tia_cg_rl $rl_x $rl_y
set rl_right [expr {$rl_x + $rl_hw + $ring_margin}]
ring ptap $rl_left 0 $rl_right [expr {2 * max($rl_y, $rx_y)}]

# EL, GATE and RANGE are labelled where tia_core taps them, in the free
# column between the XRZX ring and the XMP well
set tap_x [expr {($compensation_used + $mp_left) / 2.0}]

# Bus heights in the bottom row
set el_y [expr {$y1 + 2.0}]
set sink_x_d_y [expr {$y1 + 0.9}]
set low_y [expr {$y1 - 2.0}]
set sink_x_y [expr {$y1 - 3.2}]
set gate_track_y [expr {2 * $y1 + 1.2}]
set range_y [expr {2 * $y1 + 2.1}]

# XM1 and XM1X: drains on EL and SINK_X_D, sources on SINK and SINK_X,
# gates joined by one bar below on NB_SINK
stripe_bus $XM1 $m1_x $el_y [stripes $XM1 drain]
stripe_bus $XM1 $m1_x $low_y [stripes $XM1 source]
stripe_bus $XM1X $m1x_x $sink_x_d_y [stripes $XM1X drain]
stripe_bus $XM1X $m1x_x $sink_x_y [stripes $XM1X source]
set nb_y [gate_bar $XM1 $m1_x $y1 -1 0.275]
gate_bar $XM1X $m1x_x $y1 -1 0.275
hwire m1 [gate_x $XM1X $m1x_x 0] [gate_x $XM1 $m1_x 0] $nb_y 0.23
vwire m1 $m1_x $nb_y -1.2 0.3
stack $m1_x -1.2 m1 m2
hwire m2 [expr {$m1_x - 2.0}] $m1_x -1.2 $bus_width
label_at NB_SINK m2 [expr {$m1_x - 1.5}] -1.2

# XMNX: drain (middle stripe) on EL, sources on SINK_X_D, gate bar above
stack $mnx_x $el_y m1 m2
stripe_bus $XMNX $mnx_x $sink_x_d_y [stripes $XMNX source] 0 \
    [expr {[stripe_x $XM1X $m1x_x 1] - [stripe_x $XMNX $mnx_x 2]}]
lassign [switch_gate $XMNX $mnx_x $mnx_y 0.275 -1] range_x range_gate_y
vwire m1 $range_x $range_gate_y $range_y 0.3
stack $range_x $range_y m1 m2

# XM2: sources on EL, drains on OUT, gate bar above
hwire m2 [expr {$mnx_x - 0.2}] [stripe_x $XM2 $m2_x [dict get $XM2 nf]] $el_y $bus_width
foreach k [stripes $XM2 source] {
    stack [stripe_x $XM2 $m2_x $k] $el_y m1 m2
}
label_at EL m2 [expr {$tap_x - 2.5}] $el_y
set gate_y [gate_bar $XM2 $m2_x $y1 1 0.275]
gate_bar $XM2 $m2_x $y1 -1 0.275
set gate_x [gate_x $XM2 $m2_x [expr {[dict get $XM2 nf] - 1}]]
vwire m1 $gate_x $gate_y $gate_track_y 0.3
stack $gate_x $gate_track_y m1 m2
hwire m2 [expr {$gate_x - 3.0}] $gate_x $gate_track_y $bus_width
label_at GATE m2 $tap_x $gate_track_y

# XMP: sources on VDD, drains on SRC_D, gate bar above
set mp_nf [dict get $XMP nf]
lassign [snake_ends $rl_x $rl_y $rl_hw $rl_hh [dict get $XRL nx]] rl_first rl_end_y rl_last
stripe_bus $XMP $mp_x $vdd_y [stripes $XMP source] [expr {[stripe_x $XMP $mp_x 0] - $mp_left + 0.4}] \
    [expr {$rl_last + 0.5 - [stripe_x $XMP $mp_x $mp_nf]}]
stack $mp_left $vdd_y li m2
stack $row1_right $vdd_y li m2
label_at VDD m2 $rl_last $vdd_y
stripe_bus $XMP $mp_x $out_y [stripes $XMP drain] 0 \
    [expr {$switch_x - [stripe_x $XMP $mp_x [expr {$mp_nf - 1}]]}]
set pb_y [gate_bar $XMP $mp_x $y2 1 0.32]
vwire m1 $mp_x $pb_y [expr {$row2_top + 1.2}] 0.3
stack $mp_x [expr {$row2_top + 1.2}] m1 m2
hwire m2 $mp_x [expr {$mp_x + 2.0}] [expr {$row2_top + 1.2}] $bus_width
label_at PB_SRC m2 [expr {$mp_x + 1.5}] [expr {$row2_top + 1.2}]

# XMPS: drain (middle stripe) on SRC_D, sources on OUT, gate bar below on RANGE
stack $switch_x $out_y m1 m2
set out_bus_y [expr {$out_y - 0.9}]
stripe_bus $XMPS $switch_x $out_bus_y [stripes $XMPS source] 0 \
    [expr {$rl_first - [stripe_x $XMPS $switch_x 2]}]
label_at OUT m2 [expr {$row1_right + ($ring_gap + 0.6) / 2.0}] $out_bus_y
lassign [switch_gate $XMPS $switch_x $mps_y 0.32 1] - - range_x range_gate_y
vwire m1 $range_x $range_y $range_gate_y 0.3
stack $range_x $range_y m1 m2
hwire m2 -0.5 $range_x $range_y $bus_width
label_at RANGE m2 [expr {$tap_x + 2.5}] $range_y

# XMPX: sources on VDD, drain (middle stripe) on RX_TOP, gate bar above on RANGE_B
foreach k [stripes $XMPX source] {
    stack [stripe_x $XMPX $switch_x $k] $vdd_y m1 m2
}
set rx_top_y [expr {$vdd_y + 1.3}]
lassign [snake_ends $rx_x $rx_y $rx_hw $rx_hh [dict get $XRX nx]] rx_first rx_end_y rx_last
stack $switch_x $rx_top_y m1 m2
hwire m2 $switch_x [expr {$rx_first + 0.2}] $rx_top_y $bus_width
lassign [switch_gate $XMPX $switch_x $vdd_y 0.32 1] range_b_x range_b_y
vwire m1 $range_b_x $range_b_y [expr {$row2_top + 1.2}] 0.3
stack $range_b_x [expr {$row2_top + 1.2}] m1 m2
hwire m2 [expr {$range_b_x - 2.0}] $range_b_x [expr {$row2_top + 1.2}] $bus_width
label_at RANGE_B m2 [expr {$range_b_x - 1.5}] [expr {$row2_top + 1.2}]

# OUT from the XM2 drains up to the XMPS sources
set out_x [stripe_x $XMPS $switch_x 0]
stripe_bus $XM2 $m2_x $low_y [stripes $XM2 drain] 0 \
    [expr {max(0, $out_x - [stripe_x $XM2 $m2_x [expr {[dict get $XM2 nf] - 1}]])}]
stack $out_x $low_y m2 m3
stack $out_x $out_bus_y m2 m3
vwire m3 $out_x $low_y $out_bus_y 0.4

# XRL: OUT on the first stripe and VDD on the last. XRX: RX_TOP on the
# first stripe, and its last joins XRL's first at the bottom.
foreach {x y} [list $rl_first $out_bus_y $rl_last $vdd_y $rx_first $rx_top_y] {
    stack $x $rl_end_y li m3
    stack $x $y m2 m3
    vwire m3 $x $rl_end_y $y 0.4
}
stack $rx_last $rx_end_y li m1
hwire m1 $rx_last $rl_first $rl_end_y 0.3

# XRS: SINK on the first stripe, VSS on the last. XRSX: VSS on the first,
# SINK_X on the last. Both VSS ends are tied to the ring below.
lassign [snake_ends $rs_x $y1 $rs_hw $rs_hh [dict get $XRS nx]] rs_first rs_end_y rs_last
lassign [snake_ends $rsx_x $y1 $rsx_hw $rsx_hh [dict get $XRSX nx]] rsx_first rsx_end_y rsx_last
stack $rs_first $rs_end_y li m2
path m2 0.4 [list $rs_first $rs_end_y $rs_first $low_y [stripe_x $XM1 $m1_x 0] $low_y]
stack $rsx_last $rsx_end_y li m2
path m2 0.4 [list $rsx_last $rsx_end_y $rsx_last $sink_x_y [stripe_x $XM1X $m1x_x 0] $sink_x_y]
foreach {x y} [list $rs_last $rs_end_y $rsx_first $rsx_end_y] {
    stack $x $y li m1
    stack $x 0 li m1
    vwire m1 $x 0 $y 0.3
}
label_at VSS m1 $rs_last [expr {$rs_end_y / 2.0}]

# XRZX: GATE on its last stripe, down to the GATE track, and CZX on its
# first, down to the top plate of XCCX on metal4
lassign [snake_ends $rzx_x $rzx_y $rzx_hw $rzx_hh [dict get $XRZX nx] [dict get $XRZX w]] \
    rzx_first rzx_end_y rzx_last
stack $rzx_last $rzx_end_y li m1
vwire m1 $rzx_last $gate_track_y $rzx_end_y 0.23
stack $rzx_last $gate_track_y m1 m2
hwire m2 $rzx_last [expr {$gate_x - 3.0}] $gate_track_y $bus_width
stack $rzx_first $rzx_end_y li m4
vwire m3 $rzx_first [expr {$rzx_end_y - 0.3}] [expr {$rzx_end_y + 0.3}] 0.6
path m4 0.4 [list $rzx_first $rzx_end_y $rzx_first $range_y $ccx_x $range_y \
    $ccx_x [expr {$y1 + [dict get $XCCX l] / 2.0 - 1.0}]]

# XMNC: source strapped to the VSS ring below, drain (SWC) on metal3 down to
# the bottom plate of XCCX, gate on RANGE through a loop round its right side
set mnc_y [expr {$rzx_end_y + 0.2}]
place tia_cg_mnc $mnc_x $mnc_y
set mnc_half [expr {[finger_pitch [dict get $XMNC l]] / 2.0 - 0.02}]
set mnc_pad_y [expr {$mnc_y + [dict get $XMNC w] / 2.0 + 0.275 - 0.155}]
path m1 0.23 [list $mnc_x $mnc_pad_y [expr {$mnc_x + 0.9}] $mnc_pad_y [expr {$mnc_x + 0.9}] $range_y]
stack [expr {$mnc_x + 0.9}] $range_y m1 m2
hwire li 0 [expr {$mnc_x - $mnc_half}] $mnc_y 0.23
set vss_strap_x [expr {$ring_margin / 2.0}]
stack $vss_strap_x $mnc_y li m1
stack $vss_strap_x [expr {2 * $y1}] li m1
vwire m1 $vss_strap_x [expr {2 * $y1}] $mnc_y 0.3
set swc_x [expr {$mnc_x + $mnc_half}]
set swc_y [expr {$y1 + $ccx_hh - 0.6}]
stack $swc_x $mnc_y m1 m3
path m3 0.3 [list $swc_x $mnc_y $swc_x $swc_y [expr {$ccx_x - $ccx_hw + 0.6}] $swc_y]

write_ports tia_cg
file mkdir build/gds
gds write build/gds/tia_cg.gds
quit -noprompt
