# Layout of boost_ota, written to build/gds/boost_ota.gds (run from the project root)

source [file join [file dirname [info script]] draw.tcl]

# Sizes from ip/boost_ota.spice. w is one finger, nf counts the fingers of one device.
set XMT {w 10 l 4 nf 12}
set XMA {w 8 l 0.5 nf 12}
set XMB $XMA
set XMC {w 1.5 l 1.5 nf 2}
set XMD $XMC
set XRC {l 78.7 nx 5}
set XRD $XRC
set XRZ {l 72 nx 5}
set XCC {w 17.1 l 17.1}

# Room kept for the compensation capacitor: a 27.5 um square is about 1.5 pF
set cc_room 27.5

# Floorplan, um
set ring_margin 0.8
set ring_gap 2.4
set unit_gap 0.6
set bus_width 0.5
set bus_pitch 0.9

if {[dict get $XCC w] > $cc_room || [dict get $XCC l] > $cc_room} {
    error "XCC is larger than the room kept for it ($cc_room um)"
}
if {[dict get $XMA nf] % 4 != 0 || [dict get $XMC nf] % 2 != 0} {
    error "the common-centroid rows need nf of the pair in fours and of the mirror in twos"
}
if {[dict get $XRC nx] % 2 != 1 || [dict get $XRZ nx] % 2 != 1} {
    error "XRC, XRD and XRZ are routed for an odd number of stripes, one end at each side"
}

# Devices
snap internal
drc off
set pair_nf [expr {2 * [dict get $XMA nf] + 2}]
set pair_l [dict get $XMA l]
set pair_w [dict get $XMA w]
lassign [device boost_ota_tail sky130_fd_pr__pfet_01v8 [concat $XMT guard 0]] mt_hw mt_hh
lassign [device boost_ota_pair sky130_fd_pr__pfet_01v8 \
    [list w $pair_w l $pair_l nf $pair_nf guard 0]] pair_hw pair_hh
set mirror_l [dict get $XMC l]
set mirror_w [dict get $XMC w]
lassign [device boost_ota_mirror sky130_fd_pr__nfet_01v8 \
    [list w $mirror_w l $mirror_l nf 1 botc 0 guard 0]] unit_hw unit_hh
foreach {cell values} [list boost_ota_rc $XRC boost_ota_rz $XRZ] {
    set stripe [snake_stripe [dict get $values l] [dict get $values nx]]
    set size($cell) [device $cell sky130_fd_pr__res_high_po_1p41 \
        [list w 1.41 l $stripe nx [dict get $values nx] snake 1 guard 0]]
}
lassign $size(boost_ota_rc) rc_hw rc_hh
lassign $size(boost_ota_rz) rz_hw rz_hh
lassign [device boost_ota_cc sky130_fd_pr__cap_mim_m3_1 $XCC] cc_hw cc_hh

load boost_ota -silent
box values 0 0 0 0

# Left column, bottom up: XRC and XRD, the mirror, the pair

# XRC and XRD share one ring. Stripes: the first ends at the bottom (VSS),
# the last at the top (SC or SD).
set rc_y [expr {$rc_hh + $ring_margin}]
set rc_x [expr {$ring_margin + $rc_hw}]
set rd_x [expr {$rc_x + 2 * $rc_hw + $unit_gap}]
place boost_ota_rc $rc_x $rc_y
place boost_ota_rc $rd_x $rc_y
set resistors_right [expr {$rd_x + $rc_hw + $ring_margin}]
set resistors_top [expr {2 * $rc_y}]
ring ptap 0 0 $resistors_right $resistors_top
lassign [snake_ends $rc_x $rc_y $rc_hw $rc_hh [dict get $XRC nx]] rc_vss_x rc_bottom_end rc_top_x rc_top_end
lassign [snake_ends $rd_x $rc_y $rc_hw $rc_hh [dict get $XRD nx]] rd_vss_x rd_bottom_end rd_top_x
foreach x [list $rc_vss_x $rd_vss_x] {
    stack $x $rc_bottom_end li m1
    stack $x 0 li m1
    vwire m1 $x 0 $rc_bottom_end 0.3
}
label_at VSS m1 $rc_vss_x [expr {$rc_bottom_end / 2.0}]

# Mirror: C D D C units of one finger, repeated for more fingers, a dummy at
# each end, and below them the buses MIR, OUT, SC and SD
set units {dummy}
for {set i 0} {$i < [dict get $XMC nf] / 2} {incr i} {
    lappend units C D D C
}
lappend units dummy
set unit_pitch [expr {2 * $unit_hw + $unit_gap}]
set unit_count [llength $units]
set mirror_bottom [expr {$resistors_top + $ring_gap}]
set bus_top [expr {$mirror_bottom + $ring_margin + 0.4 + 3 * $bus_pitch}]
set mirror_y [expr {$bus_top + 1.0 + $unit_hh}]
set mirror_x0 [expr {$resistors_right / 2.0 - ($unit_count - 1) / 2.0 * $unit_pitch}]
set mirror_top [expr {$mirror_y + $unit_hh + $ring_margin}]
set mirror_left [expr {$mirror_x0 - $unit_hw - $ring_margin}]
set mirror_right [expr {$mirror_x0 + ($unit_count - 1) * $unit_pitch + $unit_hw + $ring_margin}]
ring ptap $mirror_left $mirror_bottom $mirror_right $mirror_top

set stripe_offset [expr {($mirror_l + 0.29) / 2.0}]
set pad_y [expr {$mirror_y + $mirror_w / 2.0 + 0.275}]
set bus_y(MIR) $bus_top
set bus_y(OUT) [expr {$bus_top - $bus_pitch}]
set bus_y(SC) [expr {$bus_top - 2 * $bus_pitch}]
set bus_y(SD) [expr {$bus_top - 3 * $bus_pitch}]
foreach net {MIR OUT SC SD} {
    set taps($net) {}
}
set gate_first {}
set gate_last {}
for {set i 0} {$i < $unit_count} {incr i} {
    set x [expr {$mirror_x0 + $i * $unit_pitch}]
    place boost_ota_mirror $x $mirror_y
    set source_x [expr {$x - $stripe_offset}]
    set drain_x [expr {$x + $stripe_offset}]
    set bottom [expr {$mirror_y - $mirror_w / 2.0}]
    switch [lindex $units $i] {
        dummy {
            # gate and both stripes on VSS through the ring below
            rect m1 [expr {$source_x - 0.115}] [expr {$bottom + 0.2}] [expr {$drain_x + 0.115}] [expr {$pad_y + 0.115}]
            vwire m1 $source_x $mirror_bottom $bottom 0.23
            stack $source_x $mirror_bottom li m1
            continue
        }
        C {
            set source SC
            set drain MIR
        }
        D {
            set source SD
            set drain OUT
        }
    }
    vwire m1 $source_x $bus_y($source) $bottom 0.23
    vwire m1 $drain_x $bus_y($drain) $bottom 0.23
    lappend taps($source) $source_x
    lappend taps($drain) $drain_x
    if {$gate_first eq ""} {
        set gate_first [expr {$x - $mirror_l / 2.0 + 0.02}]
    }
    set gate_last [expr {$x + $mirror_l / 2.0 - 0.02}]
}
hwire m1 $gate_first $gate_last $pad_y 0.23

# Pair: dummy, then A B B A units of two fingers, then dummy. A unit's outer
# stripes are TAIL and its middle stripe is its drain.
set pair_units {}
for {set i 0} {$i < [dict get $XMA nf] / 4} {incr i} {
    lappend pair_units A B B A
}
set pair_bottom [expr {$mirror_top + $ring_gap + 0.6}]
set pair_y [expr {$pair_bottom + $ring_margin + 0.6 + $pair_hh}]
set pair_x [expr {max($resistors_right, $mirror_right) / 2.0}]
set pair_left [expr {$pair_x - $pair_hw - $ring_margin}]
set pair_right [expr {$pair_x + $pair_hw + $ring_margin}]
set pair_top [expr {$pair_y + $pair_hh + $ring_margin + 0.6}]
place boost_ota_pair $pair_x $pair_y
ring nwell $pair_left $pair_bottom $pair_right $pair_top

set tail_y [expr {$pair_y + 2.4}]
set pair_out_y [expr {$pair_y - 2.4}]
set pad_offset [expr {$pair_w / 2.0 + 0.32}]
set tail_taps [list [stripe_x $pair_l $pair_nf $pair_x 0] [stripe_x $pair_l $pair_nf $pair_x $pair_nf]]
set mir_taps {}
set out_taps {}
set inp_taps {}
set inn_taps {}
for {set u 0} {$u < [llength $pair_units]} {incr u} {
    lappend tail_taps [stripe_x $pair_l $pair_nf $pair_x [expr {2 * $u + 1}]]
    set drain [stripe_x $pair_l $pair_nf $pair_x [expr {2 * $u + 2}]]
    set gates [list [gate_x $pair_l $pair_nf $pair_x [expr {2 * $u + 1}]] [gate_x $pair_l $pair_nf $pair_x [expr {2 * $u + 2}]]]
    if {[lindex $pair_units $u] eq "A"} {
        lappend mir_taps $drain
        lappend inp_taps {*}$gates
    } else {
        lappend out_taps $drain
        lappend inn_taps {*}$gates
    }
}
lappend tail_taps [stripe_x $pair_l $pair_nf $pair_x [expr {$pair_nf - 1}]]

bus $tail_y [expr {$pair_left - 0.3}] [expr {$pair_right + 0.3}] $tail_taps
stack $pair_left $tail_y li m2
stack $pair_right $tail_y li m2
bus $pair_y [lindex $tail_taps 0] [lindex $tail_taps 1] $mir_taps
set first_gate [gate_x $pair_l $pair_nf $pair_x 1]
set last_gate [gate_x $pair_l $pair_nf $pair_x [expr {$pair_nf - 2}]]
bus [expr {$pair_y + $pad_offset}] [expr {$first_gate - 0.25}] [expr {$last_gate + 0.25}] $inp_taps
bus [expr {$pair_y - $pad_offset}] [expr {$first_gate - 0.25}] [expr {$last_gate + 0.25}] $inn_taps

# dummy gates to TAIL
foreach j [list 0 [expr {$pair_nf - 1}]] {
    set x [gate_x $pair_l $pair_nf $pair_x $j]
    stack $x [expr {$pair_y + $pad_offset}] m1 m2
    vwire m2 $x $tail_y [expr {$pair_y + $pad_offset}] 0.26
}

# INP and INN leave to the left on metal3
foreach {net y} [list INP [expr {$pair_y + $pad_offset}] INN [expr {$pair_y - $pad_offset}]] {
    stack $first_gate $y m2 m3
    hwire m3 [expr {$pair_left - 2.0}] $first_gate $y 0.4
    label_at $net m3 [expr {$pair_left - 1.5}] $y
}

# Right column: the compensation capacitor under the tail, XRZ below it
set column_left [expr {max($resistors_right, $mirror_right, $pair_right) + $ring_gap + 0.6}]
set column_width [expr {max(2 * $cc_hw, $cc_room + 2.0, 2 * $rz_hw + 2 * $ring_margin)}]
set rz_x [expr {$column_left + $ring_margin + $rz_hw}]
set rz_y [expr {$rz_hh + $ring_margin}]
set rz_top [expr {2 * $rz_y}]
place boost_ota_rz $rz_x $rz_y
ring ptap $column_left 0 [expr {$column_left + $column_width}] $rz_top
set cc_bottom [expr {$rz_top + $ring_gap + 1.5}]
set cc_x [expr {$column_left + $column_width / 2.0}]
set cc_y [expr {$cc_bottom + max($cc_hh, ($cc_room + 2.0) / 2.0)}]
place boost_ota_cc $cc_x $cc_y
set column_top [expr {$cc_y + max($cc_hh, ($cc_room + 2.0) / 2.0)}]

# Tail at the top, across both columns
set tail_bottom [expr {max($pair_top, $column_top) + $ring_gap + 0.6}]
set mt_y [expr {$tail_bottom + $ring_margin + $mt_hh}]
set mt_x [expr {$ring_margin + $mt_hw}]
set mt_top [expr {$mt_y + $mt_hh + $ring_margin}]
set mt_right [expr {$mt_x + $mt_hw + $ring_margin}]
place boost_ota_tail $mt_x $mt_y
ring nwell 0 $tail_bottom $mt_right $mt_top

set mt_nf [dict get $XMT nf]
set mt_l [dict get $XMT l]
set vdd_taps {}
set mt_tail_taps {}
for {set k 0} {$k <= $mt_nf} {incr k} {
    if {$k % 2 == 0} {
        lappend vdd_taps [stripe_x $mt_l $mt_nf $mt_x $k]
    } else {
        lappend mt_tail_taps [stripe_x $mt_l $mt_nf $mt_x $k]
    }
}
set vdd_y [expr {$mt_y + 2.5}]
set mt_tail_y [expr {$mt_y - 2.5}]
bus $vdd_y -0.3 [expr {$mt_right + 0.3}] $vdd_taps
stack 0 $vdd_y li m2
stack $mt_right $vdd_y li m2
label_at VDD m2 $mt_right $vdd_y
bus $mt_tail_y [expr {[lindex $mt_tail_taps 0] - 0.2}] [expr {[lindex $mt_tail_taps end] + 0.2}] $mt_tail_taps
set link_x [expr {$pair_x + 0.4}]
stack $link_x $mt_tail_y m2 m3
stack $link_x $tail_y m2 m3
vwire m3 $link_x $tail_y $mt_tail_y 0.4
set pb_y [expr {$mt_y + [dict get $XMT w] / 2.0 + 0.32}]
hwire m1 [expr {[gate_x $mt_l $mt_nf $mt_x 0] - $mt_l / 2.0 + 0.02}] \
    [expr {[gate_x $mt_l $mt_nf $mt_x [expr {$mt_nf - 1}]] + $mt_l / 2.0 - 0.02}] $pb_y 0.23
vwire m1 $mt_x $pb_y [expr {$mt_top + 1.2}] 0.3
stack $mt_x [expr {$mt_top + 1.2}] m1 m2
hwire m2 $mt_x [expr {$mt_x + 2.0}] [expr {$mt_top + 1.2}] $bus_width
label_at PB_TAIL m2 [expr {$mt_x + 1.5}] [expr {$mt_top + 1.2}]

# MIR and OUT from the pair down to the mirror. MIR also takes the mirror gates.
set mir_x [expr {$mirror_x0 + 1.5 * $unit_pitch}]
set out_x [expr {$mirror_x0 + 3.5 * $unit_pitch}]
stack $mir_x $pair_y m2 m3
stack $mir_x $pad_y m1 m3
stack $mir_x $bus_y(MIR) m2 m3
vwire m3 $mir_x $bus_y(MIR) $pair_y 0.4
stack $out_x $pair_out_y m2 m3
stack $out_x $bus_y(OUT) m2 m3
vwire m3 $out_x $bus_y(OUT) $pair_out_y 0.4
set out_lane [expr {$column_left - $ring_gap / 2.0 - 0.3}]
bus $pair_out_y [lindex $tail_taps 0] [expr {$out_lane + 0.3}] $out_taps

# Mirror buses, with SC and SD down to the tops of XRC and XRD
set bus_left [expr {min($mirror_x0, $rc_top_x) - 0.5}]
set bus_right [expr {max($mirror_x0 + ($unit_count - 1) * $unit_pitch, $rd_top_x) + 0.5}]
foreach net {MIR OUT SC SD} {
    bus $bus_y($net) $bus_left $bus_right $taps($net)
}
foreach {net x} [list SC $rc_top_x SD $rd_top_x] {
    stack $x $rc_top_end li m3
    stack $x $bus_y($net) m2 m3
    vwire m3 $x $rc_top_end $bus_y($net) 0.4
}

# XRZ: first stripe (bottom) to OUT, last stripe (top) to CZ on the top plate.
# OUT climbs in the lane between the columns, clear of the bottom plate.
lassign [snake_ends $rz_x $rz_y $rz_hw $rz_hh [dict get $XRZ nx]] rz_out_x rz_out_y rz_cz_x rz_cz_y
stack $rz_out_x $rz_out_y li m3
stack $out_lane $pair_out_y m2 m3
path m3 0.4 [list $rz_out_x $rz_out_y $out_lane $rz_out_y $out_lane $pair_out_y]
label_at OUT m3 $out_lane [expr {$rz_out_y + 1.0}]
set cc_plate_bottom [expr {$cc_y - [dict get $XCC l] / 2.0}]
set via_y [expr {$cc_y - $cc_hh - 1.8}]
stack $rz_cz_x $rz_cz_y li m3
stack $rz_cz_x $via_y m3 m4
vwire m3 $rz_cz_x $rz_cz_y $via_y 0.4
vwire m4 $rz_cz_x $via_y [expr {$cc_plate_bottom + 1.0}] 1.0

# Bottom plate to VSS through the XRZ ring
set vss_x [expr {$cc_x + [dict get $XCC w] / 2.0 - 1.0}]
stack $vss_x $rz_top li m3
vwire m3 $vss_x $rz_top [expr {$cc_y - $cc_hh + 0.5}] 0.6

write_ports boost_ota
file mkdir build/gds
gds write build/gds/boost_ota.gds
quit -noprompt
