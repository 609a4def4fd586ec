# Shared steps of the benches' post scripts

source [file join [file dirname [file normalize [info script]]] .. .. lib measure.tcl]

namespace eval post {
    # LO period of the channel benches and the cycles that make one reading
    variable lo_period 1e-6
    variable reading_cycles 5
}

proc post::run_folder {} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || ![file isdirectory $env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR does not name the run's folder"
    }
    return $env(SIGNOFF_DIR)
}

# A run whose operating point came from ngspice's transient fallback has loops
# and filtered bias lines in an unknown state, so none of its figures count.
# The proof is the name of a figure that the deck prints from its operating
# point (EL - VCM for the TIA and channel benches).
proc post::check_log {{proofs {op_el_mv start_ok el_offset_mv}} {log run.log}} {
    set text [log_text $log]
    if {[string match -nocase "*transient op*" $text]} {
        error "ngspice fell back to a transient operating point"
    }
    foreach proof $proofs {
        if {[regexp -line "^$proof\\s*=\\s*\\S" $text]} {
            return
        }
    }
    error "$log holds no operating-point proof ([join $proofs {, }])"
}

proc post::log_text {{log run.log}} {
    set path [file join [run_folder] $log]
    if {![file isfile $path]} {
        error "no ngspice log at $path"
    }
    measure::read_text $path
}

# A number that the deck printed once in its log as "name = number"
proc post::log_figure {name} {
    measure::printed_value [log_text] $name
}

proc post::table {name} {
    measure::read_table [file join [run_folder] $name.txt]
}

# One column of a table that post::table read from NAME.txt
proc post::column {table name column} {
    if {![dict exists $table $column]} {
        error "$name.txt has no column $column"
    }
    dict get $table $column
}

# Two AC runs of one deck, which must share their frequency points
proc post::ac_pair {first second} {
    set tables [list [table $first] [table $second]]
    if {[column [lindex $tables 0] $first frequency] ne [column [lindex $tables 1] $second frequency]} {
        error "$first.txt and $second.txt have different frequency points"
    }
    return $tables
}

# V_X, V_Y and supply current of one channel reading, each averaged over the
# last whole LO cycles of the record
proc post::reading {name} {
    variable lo_period
    variable reading_cycles
    set table [table $name]
    set time [column $table $name time]
    set result [dict create]
    foreach signal {vx vy idd} {
        dict set result $signal [measure::tail_average $time [column $table $name $signal] \
            $lo_period $reading_cycles 0]
    }
    return $result
}

proc post::pair {reading} {
    list [dict get $reading vx] [dict get $reading vy]
}

# LO cycles from START until the whole-cycle averages of V_X and V_Y settle
proc post::settling {name {start 0}} {
    variable lo_period
    set table [table $name]
    set time [column $table $name time]
    set xs [measure::cycle_averages $time [column $table $name vx] $lo_period $start]
    set ys [measure::cycle_averages $time [column $table $name vy] $lo_period $start]
    measure::settle_cycles $xs $ys
}

# |Y| and phase errors of a calibrated reading against the load's own admittance
proc post::admittance_errors {offset calibration load impedance} {
    set measured [measure::admittance [pair $offset] [pair $calibration] [pair $load] 10e3]
    lassign [measure::admittance_of $impedance] reference_ymag reference_phase
    set ymag [dict get $measured ymag]
    set phase [dict get $measured phase_deg]
    dict create \
        ymag_us [expr {$ymag * 1e6}] \
        phase_deg $phase \
        ymag_err_pct [expr {100.0 * ($ymag / $reference_ymag - 1.0)}] \
        phase_err_deg [measure::wrap_deg [expr {$phase - $reference_phase}]]
}

proc post::figure {name value} {
    measure::require_number $name $value
    puts [format "%s = %.6g" $name $value]
}

# {min max} of one column of a record over its last whole LO cycle
proc post::last_cycle {name table column} {
    variable lo_period
    if {![dict exists $table $column]} {
        error "$name has no column $column"
    }
    lindex [measure::cycle_extremes [dict get $table time] [dict get $table $column] $lo_period 0] end
}
