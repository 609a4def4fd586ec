# Layout of tia_core, written to build/gds/tia_core.gds (run from the project root)

source [file join [file dirname [info script]] draw.tcl]

# Sizes from ip/tia_core.spice
set XCEL_R {w 15.6 l 15.6 m 4}
set XCVCM {w 15.6 l 15.6 m 4}
set XMRP {w 1 l 0.15 nf 1}
set XMRN {w 0.5 l 0.15 nf 1}

# Floorplan, um
set leaf_left 3.0
set centre_gap 10.0
set channel_height 11.0
set mim_columns 2
set mim_gap 2.0
set wire 0.4
set wide 0.6
set ring_margin 0.8
set ring_gap 2.4

if {[dict get $XCEL_R m] % $mim_columns != 0 || [dict get $XCVCM m] % $mim_columns != 0} {
    error "the MIM arrays are drawn in $mim_columns columns"
}
if {[dict remove $XCEL_R m] ne [dict remove $XCVCM m]} {
    error "XCEL_R and XCVCM are drawn from one unit"
}

# Leaves, with their port places from their own scripts
snap internal
drc off
gds read build/gds/tia_cg.gds
gds read build/gds/boost_ota.gds
source build/gds/tia_cg.ports
source build/gds/boost_ota.ports
load tia_cg -silent
select top cell
lassign [box values] cg_x1 cg_y1 cg_x2 cg_y2
load boost_ota -silent
select top cell
lassign [box values] ota_x1 ota_y1 ota_x2 ota_y2
foreach name {cg_x1 cg_y1 cg_x2 cg_y2 ota_x1 ota_y1 ota_x2 ota_y2} {
    set $name [expr {[set $name] / 200.0}]
}

lassign [device tia_core_mim sky130_fd_pr__cap_mim_m3_1 [dict remove $XCVCM m]] mim_hw mim_hh
lassign [device tia_core_mrp sky130_fd_pr__pfet_01v8 [concat $XMRP guard 0 topc 0]] mrp_hw mrp_hh
lassign [device tia_core_mrn sky130_fd_pr__nfet_01v8 [concat $XMRN guard 0 botc 0]] mrn_hw mrn_hh

load tia_core -silent
box values 0 0 0 0

# The main stage is on the left, the replica its mirror image on the right
set axis [expr {$leaf_left + $cg_x2 + $centre_gap / 2.0}]
set ota_x [expr {$leaf_left + $cg_x2 - $ota_x2}]
set channel_bottom $cg_y2
set ota_y [expr {$channel_bottom + $channel_height - $ota_y1}]

# Channel between the stages and the OTAs, bottom up
set vss_channel_y [expr {$channel_bottom + 0.4}]
set label_y [expr {$channel_bottom + 1.0}]
set jog_y [expr {$channel_bottom + 1.5}]
set vcm_y [expr {$channel_bottom + 2.5}]
set range_b_y [expr {$channel_bottom + 3.5}]
set range_y [expr {$channel_bottom + 4.5}]
set pb_src_y [expr {$channel_bottom + 9.0}]

# Below the stages
set nb_sink_y [lindex [dict get $ports(tia_cg) NB_SINK] 2]
set vss_bottom_y [expr {$cg_y1 - 1.6}]
set pin_y [expr {$vss_bottom_y - 1.5}]
set vss_edge_x [expr {$leaf_left - 2.0}]

set mirrored 0
proc mx {x} {
    global mirrored axis
    return [expr {$mirrored ? 2 * $axis - $x : $x}]
}

# A leaf port in tia_core's coordinates
proc port {cell name} {
    global ports leaf_left ota_x ota_y
    lassign [dict get $ports($cell) $name] layer x y
    if {$cell eq "tia_cg"} {
        return [list [mx [expr {$leaf_left + $x}]] $y]
    }
    return [list [mx [expr {$ota_x + $x}]] [expr {$ota_y + $y}]]
}

# A cell at x y of the main half, or mirrored about the axis
proc place_half {cell x y} {
    global mirrored
    box values [um [mx $x]] [um $y] [um [mx $x]] [um $y]
    if {$mirrored} {
        getcell $cell h child 0 0
    } else {
        getcell $cell child 0 0
    }
}

foreach half {main replica} {
    set mirrored [expr {$half eq "replica"}]
    place_half tia_cg $leaf_left 0
    place_half boost_ota $ota_x $ota_y
    set suffix [expr {$mirrored ? "_R" : ""}]

    # The OTA inputs leave on metal4 just outside the OTA. Outer: VCM (main)
    # or EL_R (replica), which takes the MIM array. Inner: SENSE or VCM.
    lassign [port boost_ota INP] inp_x inp_y
    lassign [port boost_ota INN] inn_x inn_y
    set outer_x [mx [expr {$ota_x + $ota_x1 - 2.7}]]
    set inner_x [mx [expr {$ota_x + $ota_x1 - 1.2}]]
    if {$mirrored} {
        lassign [list $inn_y $inp_y] outer_y inner_y
    } else {
        lassign [list $inp_y $inn_y] outer_y inner_y
    }
    foreach {x y} [list $outer_x $outer_y $inner_x $inner_y] {
        hwire m3 $x [mx [expr {$ota_x + $ota_x1 + 0.5}]] $y $wire
        stack $x $y m3 m4
    }
    if {$mirrored} {
        vwire m4 $inner_x $vcm_y $inner_y $wide
    } else {
        vwire m4 $outer_x $vcm_y $outer_y $wide
        vwire m4 $inner_x $jog_y $inner_y $wide
        label_at SENSE m4 $inner_x $jog_y
    }
    stack [expr {$mirrored ? $inner_x : $outer_x}] $vcm_y m3 m4

    # EL: the main stage's down to a pin, the replica's up to EL_R
    lassign [port tia_cg EL] el_x el_y
    stack $el_x $el_y m2 m3
    if {$mirrored} {
        vwire m3 $el_x $el_y $jog_y $wire
        stack $el_x $jog_y m3 m4
        path m4 $wide [list $el_x $jog_y $outer_x $jog_y $outer_x $outer_y]
    } else {
        vwire m3 $el_x $pin_y $el_y $wire
        label_at EL m3 $el_x $pin_y
    }

    # GATE and BOOST stay apart, each labelled at the channel's foot
    lassign [port tia_cg GATE] gate_x gate_y
    stack $gate_x $gate_y m2 m3
    vwire m3 $gate_x $gate_y $label_y $wire
    label_at GATE$suffix m3 $gate_x $label_y
    lassign [port boost_ota OUT] boost_x boost_y
    stack $boost_x $boost_y m3 m4
    vwire m3 $boost_x [expr {$boost_y - 0.3}] [expr {$boost_y + 0.3}] $wide
    vwire m4 $boost_x $label_y $boost_y $wide
    label_at BOOST$suffix m4 $boost_x $label_y

    # TIA_OUT and REF_RAW down through the gap beside XRL
    lassign [port tia_cg OUT] out_x out_y
    stack $out_x $out_y m2 m3
    vwire m3 $out_x $pin_y $out_y $wire
    label_at [expr {$mirrored ? "REF_RAW" : "TIA_OUT"}] m3 $out_x $pin_y

    # Bias and range lines up into the channel on metal2
    foreach {name y} [list RANGE $range_y RANGE_B $range_b_y PB_SRC $pb_src_y] {
        lassign [port tia_cg $name] x y0
        vwire m2 $x $y0 $y 0.3
        stack $x $y m2 m3
        set line_x($name) $x
    }
    lassign [port boost_ota PB_TAIL] x y0
    set pb_tail_y [expr {$ota_y + $ota_y2 + 1.5}]
    stack $x $y0 m2 m3
    path m3 $wire [list $x $y0 $x $pb_tail_y]
    set line_x(PB_TAIL) $x
    lassign [port tia_cg NB_SINK] x y0
    set line_x(NB_SINK) $x
    set vcm_x($half) [expr {$mirrored ? $inner_x : $outer_x}]

    # VDD to the centre on metal4
    lassign [port tia_cg VDD] x y
    stack $x $y m2 m4
    hwire m4 $x $axis $y $wide
    set cg_vdd_y $y
    lassign [port boost_ota VDD] x y
    stack $x $y m2 m4
    hwire m3 [expr {$x - 0.3}] [expr {$x + 0.3}] $y $wide
    hwire m4 $x $axis $y $wide
    set ota_vdd_y $y

    # VSS: the stage to the bottom line, the OTA and the MIM array to the
    # channel line, and the two lines joined at the outer edge
    lassign [port tia_cg VSS] x y
    vwire m1 $x $vss_bottom_y $y 0.3
    hwire m1 [mx $vss_edge_x] $axis $vss_bottom_y 0.5
    vwire m1 [mx $vss_edge_x] $vss_bottom_y $vss_channel_y 0.5
    lassign [port boost_ota VSS] ota_vss_x y
    vwire m1 $ota_vss_x $vss_channel_y $y 0.3
    hwire m1 [mx $vss_edge_x] $ota_vss_x $vss_channel_y 0.5

    # MIM array beside the OTA inputs: XCVCM on the main side, XCEL_R on the
    # replica side. Bottom plates share one metal3 sheet on VSS, and the top
    # plates join on metal4 between the rows, clear of the units' bottom-plate
    # contacts.
    set units [dict get [expr {$mirrored ? $XCEL_R : $XCVCM}] m]
    set rows [expr {$units / $mim_columns}]
    set pitch_x [expr {2 * $mim_hw + $mim_gap}]
    set pitch_y [expr {2 * $mim_hh + $mim_gap}]
    set array_right [expr {$ota_x + $ota_x1 - 4.5}]
    set array_bottom [expr {$ota_y + 1.0}]
    for {set column 0} {$column < $mim_columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            set x [expr {$array_right - $mim_hw - $column * $pitch_x}]
            set y [expr {$array_bottom + $mim_hh + $row * $pitch_y}]
            place_half tia_core_mim $x $y
        }
    }
    set array_left [expr {$array_right - $mim_columns * $pitch_x + $mim_gap}]
    set array_top [expr {$array_bottom + $rows * $pitch_y - $mim_gap}]
    rect m3 [mx [expr {$array_left - 1.5}]] [expr {$array_bottom - 1.5}] [mx $array_right] $array_top
    stack [mx [expr {$array_left - 0.8}]] [expr {$array_bottom - 0.8}] m1 m3
    vwire m1 [mx [expr {$array_left - 0.8}]] $vss_channel_y [expr {$array_bottom - 0.8}] 0.3
    # top plate metal4 of one unit, as the generator draws it
    set plate_left [expr {-$mim_hw + 0.395}]
    set plate_right [expr {$mim_hw - 1.855}]
    for {set column 0} {$column < $mim_columns} {incr column} {
        set x [expr {$array_right - $mim_hw - $column * $pitch_x}]
        rect m4 [mx [expr {$x + $plate_left}]] [expr {$array_bottom + 1.0}] \
            [mx [expr {$x + $plate_right}]] [expr {$array_top - 1.0}]
    }
    for {set row 1} {$row < $rows} {incr row} {
        set y [expr {$array_bottom + $row * $pitch_y - $mim_gap / 2.0}]
        hwire m4 [mx [expr {$array_left + 1.0}]] $outer_x $y 1.0
    }
}

# Lines across the channel and below the stages
path m3 $wire [list $vcm_x(main) $vcm_y $vcm_x(replica) $vcm_y]
foreach {name y layer} [list RANGE_B $range_b_y m3 RANGE $range_y m3 \
        PB_SRC $pb_src_y m3 PB_TAIL $pb_tail_y m3 NB_SINK $nb_sink_y m2] {
    path $layer $wire [list $line_x($name) $y [expr {2 * $axis - $line_x($name)}] $y]
}
foreach {name y layer} [list VCM $vcm_y m3 RANGE $range_y m3 PB_SRC $pb_src_y m3 \
        PB_TAIL $pb_tail_y m3 NB_SINK $nb_sink_y m2] {
    label_at $name $layer [expr {$axis - 2.0}] $y
}
label_at VSS m1 $axis $vss_bottom_y

# PB_SRC follows VDD through its filter capacitor, and every femtofarad it
# sees to VSS or to a quiet line turns VDD ripple into current in the PMOS
# sources. Its line therefore runs apart from the others, over a VDD strip.
set strip_x [expr {$line_x(PB_SRC) < $axis ? $line_x(PB_SRC) : 2 * $axis - $line_x(PB_SRC)}]
set strip_left [expr {$strip_x + 1.0}]
set strip_right [expr {2 * $axis - $strip_x - 1.0}]
hwire m2 $strip_left $strip_right $pb_src_y 2.4
vwire m2 $axis [expr {$pb_src_y - 1.2}] $pb_src_y 0.5
stack $axis [expr {$pb_src_y - 1.2}] m2 m4
vwire m3 $axis [expr {$pb_src_y - 1.5}] [expr {$pb_src_y - 0.9}] $wide

# VDD up the centre
vwire m4 $axis $cg_vdd_y $ota_vdd_y $wide
label_at VDD m4 $axis [expr {($cg_vdd_y + $ota_vdd_y) / 2.0}]

# Range inverter in the centre gap: XMRN in a substrate ring, XMRP above it
set ring_bottom [expr {$nb_sink_y + 1.7}]
set mrn_y [expr {$ring_bottom + $ring_margin + $mrn_hh}]
set ring_top [expr {$mrn_y + $mrn_hh + $ring_margin}]
set ring_hw [expr {max($mrn_hw, $mrp_hw) + 1.6}]
place tia_core_mrn $axis $mrn_y
ring ptap [expr {$axis - $ring_hw}] $ring_bottom [expr {$axis + $ring_hw}] $ring_top
set well_bottom [expr {$ring_top + $ring_gap + 0.6}]
set mrp_y [expr {$well_bottom + $ring_margin + $mrp_hh}]
set well_top [expr {$mrp_y + $mrp_hh + $ring_margin}]
place tia_core_mrp $axis $mrp_y
ring nwell [expr {$axis - $ring_hw}] $well_bottom [expr {$axis + $ring_hw}] $well_top

# Stripes at +-0.22 of the centre, drains on the right. The gate contacts
# of XMRN (above) and XMRP (below) face each other.
set drain_x [expr {$axis + 0.22}]
set source_x [expr {$axis - 0.22}]
set side_x [expr {$axis + 0.9}]
set supply_x [expr {$axis - 0.9}]
vwire m1 $axis [expr {$mrn_y + 0.37}] [expr {$mrp_y - 0.64}] 0.23
path m1 0.23 [list $drain_x [expr {$mrn_y - 0.1}] $side_x [expr {$mrn_y - 0.1}] \
    $side_x [expr {$mrp_y + 0.1}] $drain_x [expr {$mrp_y + 0.1}]]
path m1 0.23 [list $source_x [expr {$mrn_y - 0.1}] $supply_x [expr {$mrn_y - 0.1}] $supply_x $ring_bottom]
stack $supply_x $ring_bottom li m1
vwire m1 $supply_x $vss_bottom_y $ring_bottom 0.3
path m1 0.23 [list $source_x [expr {$mrp_y + 0.1}] $supply_x [expr {$mrp_y + 0.1}] $supply_x $well_top]
stack $supply_x $well_top li m4
vwire m3 $supply_x [expr {$well_top - 0.3}] [expr {$well_top + 0.3}] $wide
vwire m4 $supply_x $well_top $cg_vdd_y $wide
set middle_y [expr {($ring_top + $well_bottom) / 2.0}]
stack $axis $middle_y m1 m2
vwire m2 $axis $middle_y $range_y 0.3
stack $axis $range_y m2 m3
stack $side_x $middle_y m1 m2
vwire m2 $side_x $middle_y $range_b_y 0.3
stack $side_x $range_b_y m2 m3

file mkdir build/gds
gds write build/gds/tia_core.gds
quit -noprompt
