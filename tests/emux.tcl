# Known-answer tests for the multiplexer's rows: force R_on, VPARK start-up and loop margin
# Sourced by tests/run.tcl after post_scripts.tcl, whose helpers it uses.

proc case_figures {deck} {
    lindex [ngspice_figures $deck] 0
}

proc case_output {deck} {
    lindex [ngspice_figures $deck] 1
}

# Force R_on

test "ron measurement finds a known 57 Ohm" {
    set figures [case_figures ron_known.sp]
    near [dict get $figures ron_force_ohm] 57.0 0.01 "ron_force_ohm"
    same [llength [dict get $figures ron_force_ohm]] 1 "number of values printed"
}

test "ron measurement errors out on a drop that is not resistive" {
    set output [case_output ron_reactive.sp]
    if {![string match "*Error: the force path's drop is not resistive*" $output]} {
        error "no ngspice error for 57 Ohm in series with 10 nF"
    }
}

# VPARK start-up

test "vpark start-up passes a settled VPARK and reports its offset" {
    foreach {deck offset} {vpark_start_settled.sp 4.0 vpark_start_early.sp 3.0} {
        set figures [case_figures $deck]
        near [dict get $figures vpark_offset_mv] $offset 1e-3 "vpark_offset_mv of $deck"
        same [dict get $figures vpark_start_ok] 1 "vpark_start_ok of $deck"
    }
}

test "vpark start-up fails 12 mV off VCM either way" {
    foreach deck {vpark_start_low.sp vpark_start_high.sp} {
        set figures [case_figures $deck]
        near [dict get $figures vpark_offset_mv] 12.0 1e-3 "vpark_offset_mv of $deck"
        same [dict get $figures vpark_start_ok] 0 "vpark_start_ok of $deck"
    }
}

test "vpark start-up judges the whole window" {
    set figures [case_figures vpark_start_spike.sp]
    near [dict get $figures vpark_offset_mv] 11.0 1e-3 "vpark_offset_mv"
    same [dict get $figures vpark_start_ok] 0 "vpark_start_ok"
}

test "vpark start-up fails a VPARK near a rail" {
    set figures [case_figures vpark_start_railed.sp]
    near [dict get $figures vpark_offset_mv] 0.0 1e-3 "vpark_offset_mv"
    same [dict get $figures vpark_start_ok] 0 "vpark_start_ok"
}

test "vpark start-up fails without its node" {
    lassign [ngspice_figures vpark_start_no_node.sp] figures output
    if {![string match "*Error:*" $output]} {
        error "no ngspice error for a missing VPARK node"
    }
    same [dict get $figures vpark_start_ok] 0 "vpark_start_ok"
}

# VPARK loop margin

test "vpark_loop post rejects a garbled probe run" {
    set folder [vpark_folder {{300.0 100.0 1e5} {300.0 100.0 3e4}}]
    file copy -force [file join $cases table_text.txt] [file join $folder tian_run1.txt]
    post_rejects vpark_loop.tcl $folder "*not a number*"
}

test "vpark_loop post rejects a loop of the wrong sign" {
    set folder [vpark_folder {{300.0 100.0 1e5} {-300.0 100.0 3e4}}]
    post_rejects vpark_loop.tcl $folder "*positive feedback or the probe is reversed*"
}

test "vpark_loop post tells a loop gain of 300 from one of 600" {
    set figures [post_result vpark_loop.tcl [vpark_folder {{600.0 100.0 1e5} {300.0 100.0 1e5}}]]
    lassign [two_pole_margin 600.0 100.0 1e5] high
    lassign [two_pole_margin 300.0 100.0 1e5] low
    if {abs($high - $low) < 1.0} {
        error "the two margins are too close to test: $high and $low"
    }
    near [dict get $figures pm_cells_deg] $high 0.3 "pm_cells_deg"
    near [dict get $figures pm_open_deg] $low 0.3 "pm_open_deg"
    near [dict get $figures pm_deg] [expr {min($high, $low)}] 0.3 "pm_deg"
}
