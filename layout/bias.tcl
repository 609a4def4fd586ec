# Layout of bias, written to build/gds/bias.gds (run from the project root)

source [file join [file dirname [info script]] draw.tcl]

# Sizes from ip/bias.spice. w is one finger.
set diode {w 9 l 8}
set master {w 10 l 4}
set XRS {l 32 nx 4}
set XCF {w 28.8 l 28.8 ny 3}
set XCV {w 28.5 l 28.5 nx 2 ny 3}

# Filter and divider resistors at w = 0.35, left to right: length, stripes
set filters {
    XRV_TOP {192.6 7}
    XRV_BOT {217.3 7}
    XRF_V {410 14}
    XRF_N {1026 35}
    XRF_T {307 11}
    XRF_S {1026 35}
}

# Floorplan, um
set ring_margin 0.8
set filter_margin 1.2
set ring_gap 2.4
set unit_gap 0.6
set bus_width 0.5
set bus_pitch 0.9
set mim_gap 2.0

# NMOS row: a dummy at each end, and XMNV (V), XMN0 (A) and XMN1 (B) as single
# fingers in the order V A B B A V. The degeneration pairs lie below in the
# same order, the first resistor of each pair on the left half.
set nmos_units {dummy V A B B A V dummy}

# PMOS row of 24 fingers with a shorted dummy at each end. Drains are shared by
# finger pairs, so the row starts and ends on an XMP0 drain, and every device
# has its centroid on the centre of the row: A is XMP0, B XMPV, C XMPI, D XMPQ.
set pmos_fingers {A B B C C D D A A D D B B C C A A C C D D B B A}

if {[llength $pmos_fingers] % 2 != 0} {
    error "the PMOS row is routed for an even number of fingers"
}
foreach {name values} $filters {
    lassign $values length stripes
    if {($name eq "XRF_V") != ($stripes % 2 == 0)} {
        error "$name is routed for [expr {$name eq "XRF_V" ? "an even" : "an odd"}] number of stripes"
    }
}

proc span {taps {margin 0.3}} {
    set sorted [lsort -real $taps]
    return [list [expr {[lindex $sorted 0] - $margin}] [expr {[lindex $sorted end] + $margin}]]
}

# Devices
snap internal
drc off
set pmos_nf [expr {[llength $pmos_fingers] + 2}]
dict with master {
    set pmos_w $w
    set pmos_l $l
}
dict with diode {
    set nmos_w $w
    set nmos_l $l
}
lassign [device bias_pmos sky130_fd_pr__pfet_01v8 [list w $pmos_w l $pmos_l nf $pmos_nf guard 0]] pmos_hw pmos_hh
lassign [device bias_nmos sky130_fd_pr__nfet_01v8 [list w $nmos_w l $nmos_l nf 1 botc 0 guard 0]] unit_hw unit_hh
set rs_stripe [snake_stripe [dict get $XRS l] [dict get $XRS nx]]
lassign [device bias_rs sky130_fd_pr__res_high_po_1p41 \
    [list w 1.41 l $rs_stripe nx [dict get $XRS nx] snake 1 guard 0]] rs_hw rs_hh
foreach {name values} $filters {
    lassign $values length stripes
    set cell bias_[string tolower $name]
    set stripe [snake_stripe $length $stripes 0.35]
    set size($name) [device $cell sky130_fd_pr__res_high_po_0p35 \
        [list w 0.35 l $stripe nx $stripes snake 1 guard 0]]
}
lassign [device bias_cf sky130_fd_pr__cap_mim_m3_1 $XCF] cf_hw cf_hh
lassign [device bias_cv sky130_fd_pr__cap_mim_m3_1 $XCV] cv_hw cv_hh

load bias -silent
box values 0 0 0 0

# Bottom row: the filter resistors, bottoms aligned. The first four share a
# substrate ring, XRF_T and XRF_S an n-well on VDD.
set row_height 0
foreach {name values} $filters {
    set row_height [expr {max($row_height, 2 * [lindex $size($name) 1])}]
}
set row_top [expr {$row_height + 2 * $filter_margin}]
set x $filter_margin
foreach {name values} $filters {
    lassign $size($name) hw hh
    if {$name eq "XRF_T"} {
        set substrate_right [expr {$x - $unit_gap + $filter_margin}]
        set well_left [expr {$substrate_right + $ring_gap + 0.6}]
        set x [expr {$well_left + $filter_margin}]
    }
    set cx [expr {$x + $hw}]
    set cy [expr {$filter_margin + $hh}]
    place bias_[string tolower $name] $cx $cy
    set ends($name) [snake_ends $cx $cy $hw $hh [lindex $values 1] 0.35]
    set x [expr {$cx + $hw + $unit_gap}]
}
set well_right [expr {$x - $unit_gap + $filter_margin}]
ring ptap 0 0 $substrate_right $row_top
ring nwell $well_left 0 $well_right $row_top

# VCM_RAW joins the divider and XRF_V along the bottom
set vcm_raw_taps [list [lindex $ends(XRV_TOP) 0] [lindex $ends(XRV_BOT) 0] [lindex $ends(XRF_V) 0]]
set end_y [lindex $ends(XRV_TOP) 1]
foreach x $vcm_raw_taps {
    stack $x $end_y li m2
}
hwire m2 {*}[span $vcm_raw_taps 0.2] $end_y $bus_width

# XRV_BOT's top end to the ring above it
lassign $ends(XRV_BOT) - - x y
stack $x $y li m1
stack $x $row_top li m1
vwire m1 $x $y $row_top 0.3

# NMOS block: the degeneration row (turned over, ends at the top), the
# channel of source buses, the diode row and the VGS_REF bus over it
set nmos_bottom [expr {$row_top + $ring_gap}]
set unit_pitch [expr {2 * $unit_hw + $unit_gap}]
set unit_count [llength $nmos_units]
set rs_y [expr {$nmos_bottom + $ring_margin + $rs_hh}]
set channel_nets {VSS S0B S1B SVB S0 S1 SV}
set bus_y(VSS) [expr {$rs_y + $rs_hh + 0.9}]
for {set i 1} {$i < [llength $channel_nets]} {incr i} {
    set bus_y([lindex $channel_nets $i]) [expr {$bus_y(VSS) + $i * $bus_pitch}]
}
set nmos_y [expr {$bus_y(SV) + 0.75 + $unit_hh}]

# The generator draws the diffusion 0.155 um below the cell centre
set pad_y [expr {$nmos_y + $nmos_w / 2.0 - 0.155 + 0.275}]
set vgs_y [expr {$pad_y + 1.0}]
set nmos_top [expr {$vgs_y + $bus_width / 2.0 + $ring_margin}]
set nmos_right [expr {$unit_count * $unit_pitch - $unit_gap + 2 * $ring_margin}]
ring ptap 0 $nmos_bottom $nmos_right $nmos_top

# Both rings on VSS
stack 1.0 $row_top li m1
stack 1.0 $nmos_bottom li m1
vwire m1 1.0 $row_top $nmos_bottom 0.3

set stripe_offset [expr {($nmos_l + 0.29) / 2.0}]
set diff_bottom [expr {$nmos_y - $nmos_w / 2.0 - 0.155}]
set diff_top [expr {$nmos_y + $nmos_w / 2.0 - 0.155}]
set end_offset [expr {$rs_hw - 0.705}]
set rs_end_y [expr {$rs_y + $rs_hh - 1.08}]
foreach net $channel_nets {
    set taps($net) {}
}
set device_of {V V A 0 B 1}
for {set i 0} {$i < $unit_count} {incr i} {
    set unit_x($i) [expr {$ring_margin + $unit_hw + $i * $unit_pitch}]
}
for {set i 0} {$i < $unit_count} {incr i} {
    set unit [lindex $nmos_units $i]
    place bias_nmos $unit_x($i) $nmos_y
    set left [expr {$unit_x($i) - $stripe_offset}]
    set right [expr {$unit_x($i) + $stripe_offset}]
    if {$unit eq "dummy"} {
        # gate and both stripes on VSS through the ring beside it
        rect m1 [expr {$left - 0.115}] [expr {$diff_bottom + 0.2}] [expr {$right + 0.115}] [expr {$pad_y + 0.115}]
        set ring_x [expr {$i == 0 ? 0 : $nmos_right}]
        hwire m1 $ring_x $unit_x($i) $nmos_y 0.3
        stack $ring_x $nmos_y li m1
        continue
    }
    # sources outside, so the right half mirrors the left
    set outer [expr {$i < $unit_count / 2 ? -1 : 1}]
    set source_x [expr {$unit_x($i) + $outer * $stripe_offset}]
    set drain_x [expr {$unit_x($i) - $outer * $stripe_offset}]
    set drain($i) $drain_x
    set suffix [dict get $device_of $unit]
    vwire m1 $source_x $bus_y(S$suffix) [expr {$diff_bottom + 0.3}] 0.23
    lappend taps(S$suffix) $source_x

    # degeneration: first of the pair on the left half, to VSS on the right half
    place bias_rs $unit_x($i) $rs_y 180
    set outer_end [expr {$unit_x($i) + $outer * $end_offset}]
    set inner_end [expr {$unit_x($i) - $outer * $end_offset}]
    if {$outer < 0} {
        set outer_net S$suffix
    } else {
        set outer_net VSS
    }
    foreach {end_x net} [list $outer_end $outer_net $inner_end S${suffix}B] {
        stack $end_x $rs_end_y li m1
        vwire m1 $end_x $rs_end_y $bus_y($net) 0.3
        lappend taps($net) $end_x
    }

    # diodes: drain to the gate pad
    if {$unit ne "B"} {
        set edge [expr {$drain_x - $outer * 0.115}]
        set pad_end [expr {$drain_x + $outer * 0.35}]
        rect m1 $edge [expr {$diff_top - 0.3}] $pad_end [expr {$pad_y + 0.115}]
    }
}
foreach net $channel_nets {
    lassign [span $taps($net)] x1 x2
    if {$net eq "VSS"} {
        set x1 0
        set x2 $nmos_right
        stack 0 $bus_y(VSS) li m2
        stack $nmos_right $bus_y(VSS) li m2
    }
    bus $bus_y($net) $x1 $x2 $taps($net)
}

# XMN1 drains meet between the two B units and rise to PB
set pb_x [expr {($unit_x(3) + $unit_x(4)) / 2.0}]
rect m1 [expr {$drain(3) - 0.115}] [expr {$nmos_y - 0.5}] [expr {$drain(4) + 0.115}] [expr {$nmos_y + 0.5}]
stack $pb_x $nmos_y m1 m3

# IBIAS: gate bar of XMN0 and XMN1
hwire m1 [expr {$unit_x(2) - $nmos_l / 2.0 + 0.02}] [expr {$unit_x(5) + $nmos_l / 2.0 - 0.02}] $pad_y 0.23
set ibias_x $unit_x(2)
stack $ibias_x $pad_y m1 m3

# VGS_REF: XMNV gates, on a bus above the row
foreach i {1 6} {
    vwire m1 $unit_x($i) $pad_y $vgs_y 0.3
}
bus $vgs_y [expr {$unit_x(1) - 0.3}] [expr {$unit_x(6) + 0.3}] [list $unit_x(1) $unit_x(6)]
set vgs_x $unit_x(1)
stack $vgs_x $vgs_y m2 m3

# PMOS row in its VDD well
set pmos_bottom [expr {$nmos_top + $ring_gap + 0.6}]
set pmos_y [expr {$pmos_bottom + $ring_margin + $pmos_hh}]
set pmos_x [expr {$ring_margin + $pmos_hw}]
set pmos_right [expr {$pmos_x + $pmos_hw + $ring_margin}]
set pmos_top [expr {$pmos_y + $pmos_hh + $ring_margin}]
place bias_pmos $pmos_x $pmos_y
ring nwell 0 $pmos_bottom $pmos_right $pmos_top

set pmos_bus(VDD) [expr {$pmos_y + 3.6}]
set pmos_bus(PB) [expr {$pmos_y + 1.8}]
set pmos_bus(VGS_REF) $pmos_y
set pmos_bus(IMIX_I) [expr {$pmos_y - 1.8}]
set pmos_bus(IMIX_Q) [expr {$pmos_y - 3.6}]
set drain_net {A PB B VGS_REF C IMIX_I D IMIX_Q}
foreach net {VDD PB VGS_REF IMIX_I IMIX_Q} {
    set pmos_taps($net) {}
}
lappend pmos_taps(PB) [stripe_x $pmos_l $pmos_nf $pmos_x 0] [stripe_x $pmos_l $pmos_nf $pmos_x $pmos_nf]
for {set k 1} {$k < $pmos_nf} {incr k} {
    if {$k % 2 == 0} {
        set net VDD
    } else {
        set net [dict get $drain_net [lindex $pmos_fingers [expr {min($k - 1, [llength $pmos_fingers] - 1)}]]]
    }
    lappend pmos_taps($net) [stripe_x $pmos_l $pmos_nf $pmos_x $k]
}

# Lanes on the right: PB down to XRF_T and XRF_S, VDD to their well and the
# MIM bottom plates
set pb_lane [expr {$pmos_right + 1.2}]
set vdd_lane [expr {$pb_lane + 1.5}]
bus $pmos_bus(VDD) -0.3 [expr {$vdd_lane + 0.2}] $pmos_taps(VDD)
stack 0 $pmos_bus(VDD) li m2
stack $pmos_right $pmos_bus(VDD) li m2
label_at VDD m2 [expr {$pmos_x + 1.0}] $pmos_bus(VDD)
lassign [span $pmos_taps(PB) 0.2] x1
bus $pmos_bus(PB) $x1 [expr {$pb_lane + 0.2}] $pmos_taps(PB)
label_at PB m2 [expr {$pmos_x + 1.0}] $pmos_bus(PB)
bus $pmos_bus(VGS_REF) {*}[span [concat $pmos_taps(VGS_REF) $vgs_x] 0.2] $pmos_taps(VGS_REF)
foreach net {IMIX_I IMIX_Q} {
    lassign [span $pmos_taps($net) 0.2] - x2
    bus $pmos_bus($net) -2.0 $x2 $pmos_taps($net)
    label_at $net m2 -1.5 $pmos_bus($net)
}

# Gate bar of every finger on PB, and PB down to the NMOS drains
set gate_y [expr {$pmos_y + $pmos_w / 2.0 + 0.32}]
hwire m1 [expr {[gate_x $pmos_l $pmos_nf $pmos_x 0] - $pmos_l / 2.0 + 0.02}] \
    [expr {[gate_x $pmos_l $pmos_nf $pmos_x [expr {$pmos_nf - 1}]] + $pmos_l / 2.0 - 0.02}] $gate_y 0.23
stack $pb_x $gate_y m1 m3
stack $pb_x $pmos_bus(PB) m2 m3
vwire m3 $pb_x $nmos_y $gate_y 0.4

# VGS_REF from XMPV down to XMNV and on to XRV_TOP, IBIAS to XRF_N, PB to
# XRF_T and XRF_S, each over the gap between the NMOS block and the row
set jog_y [expr {$row_top + $ring_gap / 2.0}]
stack $vgs_x $pmos_bus(VGS_REF) m2 m3
lassign $ends(XRV_TOP) - - x y
stack $x $y li m3
path m3 0.4 [list $vgs_x $pmos_bus(VGS_REF) $vgs_x $jog_y $x $jog_y $x $y]
lassign $ends(XRF_N) - - x y
stack $x $y li m3
path m3 0.4 [list $ibias_x $pad_y $ibias_x $jog_y $x $jog_y $x $y]
label_at IBIAS m3 $ibias_x [expr {$jog_y + 1.0}]
lassign $ends(XRF_T) - - t_x t_y
lassign $ends(XRF_S) - - s_x s_y
stack $t_x $t_y li m3
stack $s_x $s_y li m3
vwire m3 $s_x $s_y $jog_y 0.4
stack $pb_lane $pmos_bus(PB) m2 m3
path m3 0.4 [list $pb_lane $pmos_bus(PB) $pb_lane $jog_y $t_x $jog_y $t_x $t_y]

# VDD to the resistor well
set vdd_top [expr {$pmos_top + 1.0}]
set well_tap_y [expr {$row_top / 2.0}]
stack $vdd_lane $pmos_bus(VDD) m2 m3
stack $well_right $well_tap_y li m3
path m3 0.4 [list $vdd_lane $vdd_top $vdd_lane $well_tap_y $well_right $well_tap_y]

# MIMs right of the lanes, left to right XCF_S, XCF_T, XCF_N, XCV. The top
# plates take their lines under the block, the VDD bottom plates join the VDD
# line above it by their metal4 strips, and the VSS bottom plates drop on
# metal3 below it. Stub and strip offsets are those of the kit's generator.
set mim_left [expr {$vdd_lane + 2.0}]
set mim_y [expr {$vdd_top - 0.75 - $cf_hh}]
set mim_x(XCF_S) [expr {$mim_left + $cf_hw}]
set mim_x(XCF_T) [expr {$mim_x(XCF_S) + 2 * $cf_hw + $mim_gap}]
set mim_x(XCF_N) [expr {$mim_x(XCF_T) + 2 * $cf_hw + $mim_gap}]
set mim_x(XCV) [expr {$mim_x(XCF_N) + $cf_hw + $mim_gap + $cv_hw}]
foreach name {XCF_S XCF_T XCF_N} {
    place bias_cf $mim_x($name) $mim_y
    set stubs($name) [list [expr {$mim_x($name) - 0.73}]]
    set strips($name) [list [expr {$mim_x($name) + $cf_hw - 0.26}]]
}
place bias_cv $mim_x(XCV) $mim_y
set stubs(XCV) [list [expr {$mim_x(XCV) - 16.51}] [expr {$mim_x(XCV) + 15.05}]]
set strips(XCV) [list [expr {$mim_x(XCV) - 0.86}] [expr {$mim_x(XCV) + $cv_hw - 0.26}]]
set mim_bottom [expr {$mim_y - $cf_hh}]

stack $vdd_lane $vdd_top m3 m4
hwire m4 [expr {$vdd_lane - 0.3}] [expr {[lindex $strips(XCF_T) 0] + 0.26}] $vdd_top $bus_width
foreach name {XCF_S XCF_T} {
    vwire m4 [lindex $strips($name) 0] [expr {$mim_y + $cf_hh - 0.5}] $vdd_top 0.52
}

# Staircase of top-plate lines: the rightmost resistor takes the highest line
set line_y [expr {$mim_bottom - 1.0}]
foreach {resistor end capacitor net} {
    XRF_S 0 XCF_S PB_SRC
    XRF_T 0 XCF_T PB_TAIL
    XRF_N 0 XCF_N NB_SINK
    XRF_V 2 XCV VCM
} {
    set x [lindex $ends($resistor) $end]
    set y [lindex $ends($resistor) [expr {$end + 1}]]
    stack $x $y li m4
    vwire m3 $x [expr {$y - 0.4}] [expr {$y + 0.4}] 0.4
    vwire m4 $x $line_y $y 0.5
    hwire m4 [expr {$x - 0.25}] [expr {[lindex $stubs($capacitor) end] + 0.26}] $line_y $bus_width
    foreach stub $stubs($capacitor) {
        vwire m4 $stub $line_y [expr {$mim_bottom + 1.0}] 0.52
    }
    label_at $net m4 [expr {$x + 1.0}] $line_y
    set line_y [expr {$line_y - 1.0}]
}

# VSS under everything, from the substrate ring to the VSS bottom plates
set vss_y [expr {$line_y - 0.2}]
stack 0.5 0 li m3
set plate_drops [list [expr {$mim_x(XCF_N) + 14.0}] [expr {$mim_x(XCV) - 2.0}] [expr {$mim_x(XCV) + 29.5}]]
vwire m3 0.5 $vss_y 0 0.6
hwire m3 0.2 [expr {[lindex $plate_drops end] + 0.3}] $vss_y 0.6
foreach x $plate_drops {
    vwire m3 $x $vss_y [expr {$mim_bottom + 1.5}] 0.6
}
label_at VSS m3 2.0 $vss_y

file mkdir build/gds
gds write build/gds/bias.gds
quit -noprompt
