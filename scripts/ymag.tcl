#!/usr/bin/env tclsh
# Admittance magnitude and phase from calibrated V_X, V_Y readings

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

proc fail {message} {
    puts stderr "ymag: $message"
    exit 1
}

proc read_readings {path} {
    if {![file isfile $path]} {
        fail "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set fields {excitation_v 1 calibration_ohm 1 offset 2 calibration 2 load 2
        second_calibration_ohm 1 second_calibration 2}
    set optional {second_calibration_ohm second_calibration}
    set readings [dict create]
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [lindex [split $line #] 0]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set key [lindex $words 0]
        set values [lrange $words 1 end]
        if {![dict exists $fields $key]} {
            fail "line $line_number: unknown reading '$key'"
        }
        if {[dict exists $readings $key]} {
            fail "line $line_number: $key is given twice"
        }
        if {[llength $values] != [dict get $fields $key]} {
            fail "line $line_number: $key needs [dict get $fields $key] number(s), got [llength $values]"
        }
        set numbers {}
        foreach value $values {
            if {[catch {measure::parse_number $value} number]} {
                fail "line $line_number: $number"
            }
            lappend numbers $number
        }
        dict set readings $key $numbers
    }
    foreach key [dict keys $fields] {
        if {$key ni $optional && ![dict exists $readings $key]} {
            fail "$path has no $key line"
        }
    }
    foreach {key other} {second_calibration second_calibration_ohm second_calibration_ohm second_calibration} {
        if {[dict exists $readings $key] && ![dict exists $readings $other]} {
            fail "$path has a $key line but no $other line"
        }
    }
    return $readings
}

if {[llength $argv] != 1} {
    fail "usage: ymag.tcl READINGS_FILE"
}
set readings [read_readings [lindex $argv 0]]

# Calibrate and print
dict with readings {
    if {[catch {
        set result [measure::admittance $offset $calibration $load $calibration_ohm]
        set gain [measure::conversion_gain $offset $calibration $excitation_v $calibration_ohm]
        if {[info exists second_calibration]} {
            set two [measure::two_resistor_admittance $offset $calibration $calibration_ohm \
                $second_calibration $second_calibration_ohm $load]
        }
    } message]} {
        fail $message
    }
}
puts [format "ymag_us = %.6g" [expr {[dict get $result ymag] * 1e6}]]
puts [format "phase_deg = %.6g" [dict get $result phase_deg]]
puts [format "gain_v_per_a = %.6g" $gain]
if {[info exists two]} {
    lassign [dict get $two series] series_real series_imag
    puts [format "two_ymag_us = %.6g" [expr {[dict get $two ymag] * 1e6}]]
    puts [format "two_phase_deg = %.6g" [dict get $two phase_deg]]
    puts [format "series_real_ohm = %.6g" $series_real]
    puts [format "series_imag_ohm = %.6g" $series_imag]
}
