#!/usr/bin/env tclsh
# Model sweep points against the randles_* transistor benches at the same frequency

source [file join [file dirname [file normalize [info script]]] extract.tcl]

proc fail {message} {
    puts stderr "compare: $message"
    exit 1
}

# Rows of sweep.txt as a dict keyed by "state frequency"
proc sweep_points {path} {
    set rows [measure::read_rows $path]
    set header [lindex $rows 0 1]
    if {[lrange $header 0 3] ne {state frequency_hz ymag_us phase_deg}} {
        error "$path does not start with state frequency_hz ymag_us phase_deg"
    }
    set points [dict create]
    foreach row [lrange $rows 1 end] {
        lassign $row line_number fields
        if {[llength $fields] != [llength $header]} {
            error "$path line $line_number has [llength $fields] fields, the header has [llength $header]"
        }
        lassign $fields state f ymag phase
        set numbers {}
        foreach value [list $f $ymag $phase] {
            if {[catch {measure::parse_number $value} number]} {
                error "$path line $line_number: $number"
            }
            lappend numbers $number
        }
        dict set points [list $state [lindex $numbers 0]] [lrange $numbers 1 2]
    }
    return $points
}

proc point {points state f} {
    dict for {key value} $points {
        lassign $key point_state point_f
        if {$point_state eq $state && abs($point_f - $f) <= 1e-6 * $f} {
            return $value
        }
    }
    error [format "the sweep has no %s point at %g Hz" $state $f]
}

if {[llength $argv] < 3 || [llength $argv] % 2 != 1} {
    fail "usage: compare.tcl SWEEP_TXT FREQUENCY POST_LOG ?FREQUENCY POST_LOG ...?"
}
if {[catch {
    set points [sweep_points [lindex $argv 0]]
    foreach {f log_path} [lrange $argv 1 end] {
        set f [measure::parse_number $f]
        measure::require_positive "frequency" $f
        set log [measure::read_text $log_path]
        set label [format %g [expr {$f / 1e3}]]k
        foreach state {before after} {
            lassign [point $points $state $f] model_ymag model_phase
            set ymag [measure::printed_value $log ymag_${state}_us]
            set phase [measure::printed_value $log phase_${state}_deg]
            measure::require_positive "transistor |Y|" $ymag
            lappend lines [format "ymag_diff_%s_%s_pct = %.4g" $state $label [expr {100.0 * ($model_ymag / $ymag - 1.0)}]]
            lappend lines [format "phase_diff_%s_%s_deg = %.4g" $state $label [expr {$model_phase - $phase}]]
        }
    }
} message]} {
    fail $message
}
puts [join $lines \n]
