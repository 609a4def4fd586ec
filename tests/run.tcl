#!/usr/bin/env tclsh
# Known-answer tests for lib/measure.tcl and scripts/ymag.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]
set cases [file join $root tests cases]
set ymag_script [file join $root scripts ymag.tcl]
set pi [expr {acos(-1.0)}]
set passed 0
set failed 0

# Harness

proc test {name body} {
    global passed failed
    if {[catch {uplevel #0 $body} message]} {
        incr failed
        puts "FAIL $name: $message"
    } else {
        incr passed
        puts "pass $name"
    }
}

proc near {actual expected tolerance {what value}} {
    if {![string is double -strict $actual] || abs($actual - $expected) > $tolerance} {
        error "$what is $actual, expected $expected within $tolerance"
    }
}

proc same {actual expected {what value}} {
    if {$actual ne $expected} {
        error "$what is '$actual', expected '$expected'"
    }
}

proc fails {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        error "no error from: $script"
    }
    if {![string match $pattern $message]} {
        error "error '$message' does not match '$pattern'"
    }
}

proc write_text {path lines} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Samples spaced between 0.3 and 1.7 times the step, the way a transient run spaces them
proc jittered_times {t_start t_stop step seed} {
    expr {srand($seed)}
    set t $t_start
    set times [list $t]
    while {1} {
        set t [expr {$t + $step * (0.3 + 1.4 * rand())}]
        if {$t >= $t_stop} {
            break
        }
        lappend times $t
    }
    lappend times $t_stop
    return $times
}

proc sample {times expression} {
    set values {}
    foreach t $times {
        lappend values [expr $expression]
    }
    return $values
}

proc ymag {args} {
    global ymag_script
    set errors [file tempfile error_path]
    close $errors
    set code [catch {exec [info nameofexecutable] $ymag_script {*}$args 2> $error_path} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            file delete $error_path
            error "ymag did not run: $output"
        }
        set code $status
    }
    set channel [open $error_path r]
    set stderr_text [read $channel]
    close $channel
    file delete $error_path

    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $code $figures $stderr_text
}

proc ymag_result {file} {
    global cases
    lassign [ymag [file join $cases $file]] code figures stderr_text
    if {$code != 0} {
        error "ymag exited with $code: $stderr_text"
    }
    return $figures
}

proc ymag_rejects {pattern args} {
    lassign [ymag {*}$args] code figures stderr_text
    if {$code != 1} {
        error "ymag exited with $code on bad input"
    }
    if {[dict size $figures] != 0} {
        error "ymag printed figures on bad input"
    }
    if {![string match "ymag: $pattern" [string trim $stderr_text]]} {
        error "ymag said '[string trim $stderr_text]', expected 'ymag: $pattern'"
    }
}

# Tables

test "read_table transient" {
    set table [measure::read_table [file join $cases wrdata_tran.txt]]
    same [dict keys $table] {time v(out) v(in)} "columns"
    same [llength [dict get $table time]] 9 "rows"
    near [lindex [dict get $table v(in) ] 2] 0.900402123 1e-12
    near [lindex [dict get $table time] end] 2.56e-9 1e-20
}

test "read_table complex columns" {
    set table [measure::read_table [file join $cases wrdata_ac.txt]]
    same [dict keys $table] {frequency real(v(out)) imag(v(out)) real(i(v1)) imag(i(v1))} "columns"
    set response [measure::complex_column $table v(out)]

    # 10k into 10p, so v(out) = 1/(1 + j f/159.155 kHz)
    foreach f [dict get $table frequency] point $response {
        set x [expr {2.0 * $pi * $f * 1e-7}]
        near [lindex $point 0] [expr {1.0 / (1.0 + $x * $x)}] 1e-7 "real part at $f"
        near [lindex $point 1] [expr {-$x / (1.0 + $x * $x)}] 1e-7 "imaginary part at $f"
    }
    fails {measure::complex_column $table v(in)} "no complex column v(in)"
}

foreach {label file pattern} {
    "a missing file" no_such_file.txt "no such file*"
    "an empty file" table_empty.txt "*empty"
    "no header" table_no_header.txt "*no header*"
    "a single row" table_one_row.txt "*fewer than two rows*"
    "a ragged row" table_ragged.txt "*line 3 has 2 fields*"
    "a garbled number" table_text.txt "*not a number"
    "nan" table_nan.txt "*'nan' is not a number"
    "an infinite number" table_infinite.txt "*table_infinite.txt line 3: '1e999' is not a finite number"
    "a repeated scale" table_two_scales.txt "*repeats column*"
} {
    test "read_table rejects $label" [list fails [list measure::read_table [file join $cases $file]] $pattern]
}

# Cycle averages

test "cycle_averages of a ramp under a sine" {
    set period 1e-6
    set times [jittered_times 0 5.3e-6 7e-9 11]
    set values [sample $times {0.4 + 2e4 * $t + 0.3 * sin(2.0 * $::pi * 1e6 * $t + 0.7)}]
    set averages [measure::cycle_averages $times $values $period 0.25e-6]
    same [llength $averages] 5 "cycle count"

    # A sine averages out over a whole cycle, the ramp leaves its mid-cycle value
    set k 0
    foreach average $averages {
        set middle [expr {0.25e-6 + ($k + 0.5) * $period}]
        near $average [expr {0.4 + 2e4 * $middle}] 2e-5 "cycle $k"
        incr k
    }
}

test "cycle_averages starts at the first sample" {
    set times [jittered_times 2e-6 6e-6 5e-9 12]
    set values [sample $times {($t < 3e-6) ? 1.0 : 0.2}]
    set averages [measure::cycle_averages $times $values 1e-6]
    same [llength $averages] 4 "cycle count"
    near [lindex $averages 0] 1.0 5e-3 "first cycle"
    near [lindex $averages 1] 0.2 5e-3 "second cycle"
}

test "cycle_averages rejects bad input" {
    set times {0 1e-7 2e-7 3e-7}
    set values {1 2 3 4}
    fails {measure::cycle_averages {0 1e-7 1e-7 3e-7} $values 1e-7} "time is not increasing at 1e-7"
    fails {measure::cycle_averages $times $values 0} "period must be positive, got 0"
    fails {measure::cycle_averages $times $values -1e-7} "period must be positive, got -1e-7"
    fails {measure::cycle_averages $times $values 4e-7} "no whole cycle*"
    fails {measure::cycle_averages $times $values 1e-7 -1e-7} "start -1e-7 is before the record, which begins at 0"
    fails {measure::cycle_averages $times {1 2 3} 1e-7} "time has 4 points, the signal 3"
    fails {measure::cycle_averages $times {1 2 x 4} 1e-7} "signal is not a number: 'x'"
}

test "tail_average takes the last whole cycles only" {
    set period 1e-6
    set times [jittered_times 0 8e-6 5e-9 13]
    set values [sample $times {($t < 5e-6 ? 0.8 : -0.3) + 0.5 * sin(2.0 * $::pi * 1e6 * $t)}]
    near [measure::tail_average $times $values $period 3 0] -0.3 2e-3 "last three cycles"
    near [measure::tail_average $times $values $period 4 0] [expr {(0.8 - 0.9) / 4.0}] 2e-3 "last four cycles"
}

test "tail_average rejects bad input" {
    set times [jittered_times 0 3e-6 5e-9 14]
    set values [sample $times {1.0}]
    fails {measure::tail_average $times $values 1e-6 4 0} "the record holds 3 whole cycles, fewer than 4"
    fails {measure::tail_average $times $values 1e-6 0 0} "count must be a whole number of at least 1, got '0'"
    fails {measure::tail_average $times $values 1e-6 x 0} "count must be a whole number of at least 1, got 'x'"
}

# Tones

test "tone finds amplitude and phase" {
    set times [jittered_times 0 10e-6 4e-9 21]
    set values [sample $times {0.2 + 0.05 * sin(2.0 * $::pi * 1e6 * $t + 30.0 * $::pi / 180.0) \
        + 0.01 * sin(2.0 * $::pi * 3e6 * $t)}]
    lassign [measure::tone $times $values 1e6 1.37e-6 4] amplitude phase
    near $amplitude 0.05 5e-5 "amplitude"
    near $phase 30.0 0.05 "phase"

    set values [sample $times {0.7 * sin(2.0 * $::pi * 1e6 * $t - 120.0 * $::pi / 180.0)}]
    lassign [measure::tone $times $values 1e6 2e-6 8] amplitude phase
    near $amplitude 0.7 7e-4 "amplitude"
    near $phase -120.0 0.05 "phase"

    set values [sample $times {cos(2.0 * $::pi * 1e6 * $t)}]
    lassign [measure::tone $times $values 1e6 0 10] amplitude phase
    near $amplitude 1.0 1e-3 "amplitude"
    near $phase 90.0 0.05 "phase"
}

# A 0.3 V tone at 0 deg fades out up to 3 us and a 0.2 V cosine grows in from
# 7 us, so only the window from 3 us to 7 us holds the 0.05 V tone at 30 deg alone
test "tone measures from its start time" {
    set times [jittered_times 0 10e-6 4e-9 23]
    set values [sample $times {0.05 * sin(2.0 * $::pi * 1e6 * $t + 30.0 * $::pi / 180.0) \
        + ($t < 3e-6 ? 0.3 * (1.0 - $t / 3e-6) * sin(2.0 * $::pi * 1e6 * $t) : 0.0) \
        + ($t > 7e-6 ? 0.2 * ($t - 7e-6) / 3e-6 * cos(2.0 * $::pi * 1e6 * $t) : 0.0)}]
    lassign [measure::tone $times $values 1e6 3e-6 4] amplitude phase
    near $amplitude 0.05 5e-5 "amplitude"
    near $phase 30.0 0.05 "phase"
}

test "tone rejects bad input" {
    set times [jittered_times 0 3e-6 10e-9 22]
    set values [sample $times {sin(2.0 * $::pi * 1e6 * $t)}]
    fails {measure::tone $times $values 1e6 0.5e-6 3} "the record holds fewer than 3 cycles after 0.5e-6"
    fails {measure::tone $times $values 1e6 0 0} "cycles must be a whole number of at least 1, got '0'"
    fails {measure::tone $times $values 1e6 0 1.5} "cycles must be a whole number of at least 1, got '1.5'"
    fails {measure::tone $times $values 0 0 1} "frequency must be positive, got 0"
    fails {measure::tone [lreverse $times] $values 1e6 0 1} "time is not increasing at *"
}

# Settling

proc settling_record {count tau_x tau_y} {
    set xs {}
    set ys {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {1.0 - exp(-($k + 1.0) / $tau_x)}]
        lappend ys [expr {1.0 - exp(-($k + 1.0) / $tau_y)}]
    }
    list $xs $ys
}

test "settle_cycles waits for the slower output" {
    # Band 0.005 * sqrt(2). X is inside from cycle 50, Y from cycle 100, and a band
    # taken on |X| alone would give 106.
    lassign [settling_record 250 10.0 20.0] xs ys
    same [measure::settle_cycles $xs $ys] 100 "settled cycle"
    same [measure::settle_cycles $ys $xs] 100 "settled cycle with X and Y exchanged"
    same [measure::settle_cycles $xs $xs] 50 "settled cycle of X alone"
}

test "settle_cycles counts a late excursion" {
    lassign [settling_record 250 10.0 20.0] xs ys
    lset xs 150 [expr {[lindex $xs 150] + 0.008}]
    same [measure::settle_cycles $xs $ys] 152 "settled cycle"
    lset xs 150 [expr {[lindex $xs 150] - 0.002}]
    same [measure::settle_cycles $xs $ys] 100 "settled cycle inside the band"
}

test "settle_cycles of a settled record is 1" {
    set xs [lrepeat 20 0.31]
    set ys [lrepeat 20 -0.04]
    same [measure::settle_cycles $xs $ys] 1 "settled cycle"
    lset ys 0 -0.03
    same [measure::settle_cycles $xs $ys] 2 "settled cycle after one outlier"
}

test "settle_cycles at the edge of the final window" {
    set ys [lrepeat 20 0.0]
    set xs [lrepeat 20 1.0]
    lset xs 13 1.1
    same [measure::settle_cycles $xs $ys] 15 "settled cycle just before the window"
    set xs [lrepeat 20 1.0]
    lset xs 14 1.1
    fails {measure::settle_cycles $xs $ys} "not settled*"
}

test "settle_cycles rejects a short or bad record" {
    lassign [settling_record 30 10.0 20.0] xs ys
    fails {measure::settle_cycles $xs $ys} "not settled*"
    fails {measure::settle_cycles $xs [lrange $ys 1 end]} "X has 30 averages, Y has 29"
    fails {measure::settle_cycles [lrepeat 10 0.0] [lrepeat 10 0.0]} "the final value is zero, so there is no band to settle into"
    fails {measure::settle_cycles {1 1 1} {0 0 0}} "3 averages do not reach past a final window of 5"
    fails {measure::settle_cycles $xs $ys 0} "tolerance must be positive, got 0"
}

# Admittance

proc reading {offset magnitude angle_deg} {
    global pi
    lassign $offset ox oy
    list [expr {$ox + $magnitude * cos($angle_deg * $pi / 180.0)}] \
        [expr {$oy + $magnitude * sin($angle_deg * $pi / 180.0)}]
}

test "admittance of 10 kOhm + 22 pF" {
    # 200 kV/A conversion gain, 30 mV excitation, channel phase -20 deg
    set offset {0.0021 -0.0013}
    set calibration [reading $offset 0.6 -20.0]
    set load [reading $offset [expr {2e5 * 0.03 * 81.0213905e-6}] [expr {-20.0 + 35.8831642}]]
    set result [measure::admittance $offset $calibration $load 1e4]
    near [dict get $result ymag] 81.0213905e-6 1e-12 "ymag"
    near [dict get $result phase_deg] 35.8831642 1e-6 "phase"
    near [measure::conversion_gain $offset $calibration 0.03 1e4] 2e5 1e-6 "gain"
}

test "admittance phase wraps past 180 deg" {
    set offset {0.0021 -0.0013}
    set calibration [reading $offset 0.6 170.0]
    set load [reading $offset 0.3 [expr {170.0 + 35.0}]]
    near [dict get [measure::admittance $offset $calibration $load 1e4] phase_deg] 35.0 1e-9
    set load [reading $offset 0.3 [expr {170.0 - 175.0}]]
    near [dict get [measure::admittance $offset $calibration $load 1e4] phase_deg] -175.0 1e-9
    set load [reading $offset 0.3 [expr {170.0 + 180.0}]]
    near [dict get [measure::admittance $offset $calibration $load 1e4] phase_deg] 180.0 1e-9
}

test "admittance rejects bad readings" {
    fails {measure::admittance {0 0} {0 0} {0.1 0.1} 1e4} "the calibration reading equals the offset"
    fails {measure::admittance {0 0} {0.5} {0.1 0.1} 1e4} "calibration must be a pair of numbers, got '0.5'"
    fails {measure::admittance {0 0} {0.5 0} {0.1 x} 1e4} "load is not a number: 'x'"
    fails {measure::admittance {0 0} {0.5 0} {0.1 0.1} -1e4} "calibration resistance must be positive, got -1e4"
    fails {measure::conversion_gain {0 0} {0.5 0} 0 1e4} "excitation must be positive, got 0"
}

# Two-resistor calibration

# Offset plus gain / (Z + Z_series), the reading that the calibration assumes
proc series_reading {offset gain series z} {
    set v [measure::cdiv $gain [list [expr {[lindex $z 0] + [lindex $series 0]}] \
        [expr {[lindex $z 1] + [lindex $series 1]}]]]
    list [expr {[lindex $offset 0] + [lindex $v 0]}] [expr {[lindex $offset 1] + [lindex $v 1]}]
}

test "two_resistor_admittance removes a series impedance" {
    # gain 6 V Ohm at -20 deg, 47 Ohm + 18 uH at 1 MHz behind the source's 50 Ohm
    set offset {0.0021 -0.0013}
    set gain [list [expr {6.0 * cos(-20.0 * $pi / 180.0)}] [expr {6.0 * sin(-20.0 * $pi / 180.0)}]]
    set series [list 97.0 [expr {2.0 * $pi * 1e6 * 18e-6}]]
    set z [measure::impedance_series_rc 10e3 22e-12 1e6]
    set result [measure::two_resistor_admittance $offset [series_reading $offset $gain $series {10e3 0}] 10e3 \
        [series_reading $offset $gain $series {100e3 0}] 100e3 [series_reading $offset $gain $series $z]]
    near [dict get $result ymag] 81.0213905e-6 1e-12 "ymag"
    near [dict get $result phase_deg] 35.8831642 1e-6 "phase"
    near [lindex [dict get $result series] 0] 97.0 1e-6 "series resistance"
    near [lindex [dict get $result series] 1] [lindex $series 1] 1e-6 "series reactance"
    near [lindex [dict get $result impedance] 1] [lindex $z 1] 1e-6 "load reactance"

    # the same readings through the one-resistor calibration keep the series impedance
    set one [measure::admittance $offset [series_reading $offset $gain $series {10e3 0}] \
        [series_reading $offset $gain $series $z] 10e3]
    lassign [measure::admittance_of [list [expr {[lindex $z 0] + 97.0}] [expr {[lindex $z 1] + [lindex $series 1]}]]] \
        expected_ymag expected_phase
    set scale [measure::cabs [list 10097.0 [lindex $series 1]]]
    near [dict get $one ymag] [expr {$expected_ymag * $scale / 10e3}] 1e-12 "one-resistor ymag"
}

test "two_resistor_admittance without a series impedance is the one-resistor calibration" {
    set offset {0.0021 -0.0013}
    set gain {5.5 -2.1}
    set z {3.3e4 -1.2e4}
    set low [series_reading $offset $gain {0 0} {10e3 0}]
    set load [series_reading $offset $gain {0 0} $z]
    set two [measure::two_resistor_admittance $offset $low 10e3 [series_reading $offset $gain {0 0} {100e3 0}] 100e3 $load]
    set one [measure::admittance $offset $low $load 10e3]
    near [dict get $two ymag] [dict get $one ymag] 1e-15 "ymag"
    near [dict get $two phase_deg] [dict get $one phase_deg] 1e-9 "phase"
    near [measure::cabs [dict get $two series]] 0.0 1e-6 "series impedance"
    lassign [measure::admittance_of $z] ymag phase
    near [dict get $two ymag] $ymag 1e-15 "ymag against 1/Z"
    near [dict get $two phase_deg] $phase 1e-9 "phase against 1/Z"
}

test "two_resistor_admittance takes the resistors in either order" {
    set offset {0 0}
    set gain {4.0 1.0}
    set series {120.0 -40.0}
    set low [series_reading $offset $gain $series {10e3 0}]
    set high [series_reading $offset $gain $series {100e3 0}]
    set load [series_reading $offset $gain $series {1e6 0}]
    set forward [measure::two_resistor_admittance $offset $low 10e3 $high 100e3 $load]
    set backward [measure::two_resistor_admittance $offset $high 100e3 $low 10e3 $load]
    near [dict get $forward ymag] 1e-6 1e-15 "ymag, 10 kOhm first"
    near [dict get $backward ymag] 1e-6 1e-15 "ymag, 100 kOhm first"
    near [dict get $backward phase_deg] 0.0 1e-9 "phase, 100 kOhm first"
}

test "two_resistor_admittance rejects missing, garbled and degenerate input" {
    set offset {0.001 0.002}
    set low {0.5 -0.1}
    set high {0.06 -0.01}
    set load {0.2 0.05}
    fails {measure::two_resistor_admittance $offset $low 10e3 $high 10e3 $load} \
        "the two calibration resistors are equal (10000 Ohm)"
    fails {measure::two_resistor_admittance $offset $low 10e3 $low 100e3 $load} "the two calibration readings are equal"
    fails {measure::two_resistor_admittance $offset $offset 10e3 $high 100e3 $load} \
        "the first calibration reading equals the offset"
    fails {measure::two_resistor_admittance $offset $low 10e3 $offset 100e3 $load} \
        "the second calibration reading equals the offset"
    fails {measure::two_resistor_admittance $offset $low 10e3 $high 100e3 $offset} "the load reading equals the offset"
    fails {measure::two_resistor_admittance $offset $low 10e3 {0.06} 100e3 $load} \
        "second calibration must be a pair of numbers, got '0.06'"
    fails {measure::two_resistor_admittance $offset $low 10e3 $high 100e3 {0.2 x}} "load is not a number: 'x'"
    fails {measure::two_resistor_admittance $offset $low 10e3 $high 1e999 $load} \
        "second calibration resistance is not a number: '1e999'"
    fails {measure::two_resistor_admittance $offset $low 0 $high 100e3 $load} \
        "first calibration resistance must be positive, got 0"
    fails {measure::two_resistor_admittance {} $low 10e3 $high 100e3 $load} "offset must be a pair of numbers, got ''"
}

# Numbers

test "parse_number reads decimal forms" {
    same [measure::parse_number 010] 10.0 "leading zero"
    near [measure::parse_number -2.5e-3] -2.5e-3 1e-18 "exponent"
    near [measure::parse_number .5] 0.5 0 "no integer part"
    near [measure::parse_number 1e308] 1e308 1e293 "near the largest double"
}

test "parse_number rejects non-finite and garbled numbers" {
    foreach {text pattern} {
        1e999 "'1e999' is not a finite number"
        -1e999 "'-1e999' is not a finite number"
        inf "'inf' is not a number"
        -Inf "'-Inf' is not a number"
        nan "'nan' is not a number"
        NaN "'NaN' is not a number"
        0x10 "'0x10' is not a number"
        1.5x "'1.5x' is not a number"
        "" "'' is not a number"
    } {
        fails [list measure::parse_number $text] $pattern
    }
}

test "is_number and the checks refuse non-finite values" {
    foreach value {Inf -Inf NaN 1e999} {
        same [measure::is_number $value] 0 "is_number $value"
    }
    same [measure::is_number -1.5e-300] 1 "is_number of a small number"
    fails {measure::require_number "gain" Inf} "gain is not a number: 'Inf'"
    fails {measure::require_positive "period" NaN} "period is not a number: 'NaN'"
    fails {measure::printed_value "gain = 1e999" gain} "'1e999' is not a finite number"
    fails {measure::printed_value "gain = nan" gain} "'nan' is not a number"
}

# Reference impedances

test "series RC reference" {
    lassign [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 1e6]] ymag phase
    near [expr {$ymag * 1e6}] 81.02 0.005 "ymag in uS"
    near $phase 35.88 0.005 "phase"
}

test "Randles references" {
    lassign [measure::admittance_of [measure::impedance_randles 10e3 1000e-12 10e9 1e6]] ymag phase
    near $phase 0.912 0.0005 "phase before hybridization"
    near [expr {$ymag * 1e6}] 99.987 0.001 "ymag in uS before hybridization"
    lassign [measure::admittance_of [measure::impedance_randles 10e3 500e-12 15e9 1e6]] ymag phase
    near $phase 1.823 0.0005 "phase after hybridization"
}

test "reference impedances reject bad values" {
    fails {measure::impedance_series_rc 10e3 0 1e6} "capacitance must be positive, got 0"
    fails {measure::impedance_randles 10e3 1e-9 10e9 -1} "frequency must be positive, got -1"
    fails {measure::admittance_of {0 0}} "zero impedance has no admittance"
    fails {measure::admittance_of {1}} "impedance must be a pair of numbers, got '1'"
}

# Worst cases

test "worst keeps the sign" {
    same [measure::worst 2 -5] -5 "worst of 2, -5"
    same [measure::worst -5 2] -5 "worst of -5, 2"
    same [measure::worst 5 -2] 5 "worst of 5, -2"
    same [measure::worst -2 5] 5 "worst of -2, 5"
    same [measure::worst 0.1 -0.3 0.2] -0.3 "worst of three"
}

test "worst_abs" {
    near [measure::worst_abs 2 -5] 5 0 "worst_abs of 2, -5"
    near [measure::worst_abs -5 2] 5 0 "worst_abs of -5, 2"
    near [measure::worst_abs 3 -1] 3 0 "worst_abs of 3, -1"
    near [measure::worst_abs -1 3] 3 0 "worst_abs of -1, 3"
}

test "worst rejects bad values" {
    fails {measure::worst} "worst needs at least one value"
    fails {measure::worst_abs} "worst needs at least one value"
    fails {measure::worst 1 two} "value is not a number: 'two'"
}

# Samples

test "mean_sigma of known samples" {
    # deviations -3, -1, 1, 3 from 2: squares 20 over 3
    lassign [measure::mean_sigma {-1 1 3 5}] mean sigma
    near $mean 2.0 1e-12 "mean"
    near $sigma [expr {sqrt(20.0 / 3.0)}] 1e-12 "sigma"
    lassign [measure::mean_sigma {0.2 0.2}] mean sigma
    near $mean 0.2 1e-12 "mean of equal samples"
    near $sigma 0.0 1e-12 "sigma of equal samples"
}

test "mean_sigma rejects bad samples" {
    fails {measure::mean_sigma {}} "*at least two values, got 0"
    fails {measure::mean_sigma {1.0}} "*at least two values, got 1"
    fails {measure::mean_sigma {1.0 nan}} "value is not a number: 'nan'"
}

# Loop gain

proc two_pole_gain {freqs dc f1 f2} {
    set gain {}
    foreach f $freqs {
        set denominator [list [expr {1.0 - $f * $f / ($f1 * $f2)}] [expr {$f / $f1 + $f / $f2}]]
        lappend gain [measure::cdiv [list $dc 0.0] $denominator]
    }
    return $gain
}

proc log_grid {f_start f_stop per_decade} {
    set count [expr {int(round(log10($f_stop / $f_start) * $per_decade))}]
    set freqs {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend freqs [expr {$f_start * 10.0 ** (double($i) / $per_decade)}]
    }
    return $freqs
}

# Crossover and margin of T0 / ((1 + jf/f1)(1 + jf/f2)), from the quadratic in f^2
proc two_pole_margin {dc f1 f2} {
    global pi
    set a [expr {1.0 / ($f1 * $f1 * $f2 * $f2)}]
    set b [expr {1.0 / ($f1 * $f1) + 1.0 / ($f2 * $f2)}]
    set c [expr {1.0 - $dc * $dc}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set margin [expr {180.0 - (atan($crossover / $f1) + atan($crossover / $f2)) * 180.0 / $pi}]
    list $margin $crossover
}

test "loop_gain_tian of a unilateral loop" {
    # Ideal amplifier driving a high-impedance input: run 1 gives V(A) = -A/(1+A), run 2 no current
    set expected {{40.0 -30.0} {0.5 -2.0} {-3.0 -1.0}}
    set v_run1 {}
    set i_run2 {}
    foreach a $expected {
        lassign $a re im
        lappend v_run1 [measure::cdiv [list [expr {-$re}] [expr {-$im}]] [list [expr {1.0 + $re}] $im]]
        lappend i_run2 {0.0 0.0}
    }
    foreach t [measure::loop_gain_tian $v_run1 $i_run2] a $expected {
        near [lindex $t 0] [lindex $a 0] 1e-9 "real part"
        near [lindex $t 1] [lindex $a 1] 1e-9 "imaginary part"
    }
    fails {measure::loop_gain_tian {{0 0} {0 0}} {{0 0}}} "run 1 has 2 points, run 2 has 1"
}

test "phase_margin of two poles" {
    set freqs [log_grid 1e3 1e9 20]
    lassign [measure::phase_margin $freqs [two_pole_gain $freqs 50.0 1e5 1e7]] margin crossover
    lassign [two_pole_margin 50.0 1e5 1e7] expected_margin expected_crossover
    near $margin $expected_margin 0.2 "phase margin"
    near [expr {$crossover / $expected_crossover}] 1.0 0.005 "crossover ratio"
}

test "phase_margin follows the phase past -180 deg" {
    # 1000 / (1 + jf/1k)^3 crosses 1 at 9.95 kHz with a phase of -252.8 deg
    set freqs [log_grid 10.0 1e6 40]
    set gain {}
    foreach f $freqs {
        set pole [list 1.0 [expr {$f / 1e3}]]
        set cube [measure::cdiv [measure::cdiv [measure::cdiv {1000.0 0.0} $pole] $pole] $pole]
        lappend gain $cube
    }
    lassign [measure::phase_margin $freqs $gain] margin crossover
    near $margin [expr {180.0 - 3.0 * atan(sqrt(99.0)) * 180.0 / $pi}] 0.2 "phase margin"
    near [expr {$crossover / (1e3 * sqrt(99.0))}] 1.0 0.005 "crossover ratio"
}

test "phase_margin rejects a loop without a crossing" {
    set freqs [log_grid 1e3 1e9 10]
    fails {measure::phase_margin $freqs [two_pole_gain $freqs 0.5 1e5 1e7]} "loop gain magnitude never falls through 1 between 1000.0 and 1000000000.0 Hz"
    fails {measure::phase_margin [lrange $freqs 0 10] [two_pole_gain [lrange $freqs 0 10] 50.0 1e5 1e7]} \
        "*never falls through 1*"
    fails {measure::phase_margin $freqs [two_pole_gain $freqs -50.0 1e5 1e7]} "loop gain phase is * deg at 1000.0 Hz, so the loop is positive feedback or the probe is reversed"
    fails {measure::phase_margin [lrange $freqs 1 end] [two_pole_gain $freqs 50.0 1e5 1e7]} "60 frequencies for 61 gain points"
    fails {measure::phase_margin [lreverse $freqs] [two_pole_gain $freqs 50.0 1e5 1e7]} "frequency is not increasing at *"
}

test "computed test inputs equal what generate.tcl writes" {
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] generated_cases_[pid]]
    file delete -force $work
    set status [catch {
        exec [info nameofexecutable] [file join $cases generate.tcl] $work > /dev/null 2>@1
    } message]
    set names [lsort [glob -nocomplain -tails -directory $work *.txt *.sp]]
    set differ {}
    foreach name $names {
        set channel [open [file join $work $name] rb]
        set generated [read $channel]
        close $channel
        set channel [open [file join $cases $name] rb]
        set committed [read $channel]
        close $channel
        if {$generated ne $committed} {
            lappend differ $name
        }
    }
    file delete -force $work
    if {$status} {
        error "generate.tcl failed: $message"
    }
    same [llength $names] 12 "generated files"
    same $differ {} "files that differ from tests/cases"
}

test "Tian probe in ngspice on a two-pole loop" {
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the path"
    }
    set work [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_tian_[pid]]
    file delete -force $work
    file mkdir $work
    set here [pwd]
    cd $work
    set status [catch {
        exec {*}$ngspice -b [file join $cases tian_two_pole.sp] > tian.log 2>@1
        set run1 [measure::read_table tian_run1.txt]
        set run2 [measure::read_table tian_run2.txt]
    } message]
    cd $here
    file delete -force $work
    if {$status} {
        error "ngspice run failed: $message"
    }

    same [dict get $run1 frequency] [dict get $run2 frequency] "frequencies of the two runs"
    set freqs [dict get $run1 frequency]
    set gain [measure::loop_gain_tian [measure::complex_column $run1 v(loop_a)] \
        [measure::complex_column $run2 i(vtian)]]

    # Voltage injection alone would read 101 here, because the break is loaded on both sides
    near [lindex $gain 0 0] 50.0 0.01 "T at 1 kHz"

    lassign [measure::phase_margin $freqs $gain] margin crossover
    lassign [two_pole_margin 50.0 1e5 1e7] expected_margin expected_crossover
    near $margin $expected_margin 0.1 "phase margin"
    near [expr {$crossover / $expected_crossover}] 1.0 0.002 "crossover ratio"
}

# Compression

test "compression_db" {
    near [measure::compression_db 1.0 0.5] 6.0206 1e-4 "halved gain"
    near [measure::compression_db 0.5 1.0] -6.0206 1e-4 "expansion"
    near [measure::compression_db 31.6e3 [expr {31.6e3 * 10 ** (-1 / 20.0)}]] 1.0 1e-9 "1 dB"
}

test "compression_db rejects bad gains" {
    fails {measure::compression_db 0 1} "small-signal gain must be positive, got 0"
    fails {measure::compression_db 1 -1} "large-signal gain must be positive, got -1"
    fails {measure::compression_db 1 x} "large-signal gain is not a number: 'x'"
}

# 0.6 dB at 4 uA, 0.9 dB at 6 uA and 1.3 dB at 8 uA put 1 dB at 6.5 uA
test "compression_point interpolates between the bracketing amplitudes" {
    set amplitudes {2e-6 4e-6 6e-6 8e-6 10e-6}
    set compressions {0.2 0.6 0.9 1.3 2.1}
    near [measure::compression_point $amplitudes $compressions] 6.5e-6 1e-12 "1 dB point"
    near [measure::compression_point $amplitudes $compressions 0.4] 3e-6 1e-12 "0.4 dB point"
    near [measure::compression_point $amplitudes $compressions 1.3] 8e-6 1e-12 "point on a sample"
    near [measure::compression_point {1e-6 3e-6} {0.5 1.5}] 2e-6 1e-12 "two amplitudes"
}

test "compression_point takes the amplitudes in any order" {
    set amplitudes {2e-6 4e-6 6e-6 8e-6 10e-6}
    set compressions {0.2 0.6 0.9 1.3 2.1}
    near [measure::compression_point [lreverse $amplitudes] [lreverse $compressions]] 6.5e-6 1e-12 \
        "descending"
    near [measure::compression_point {8e-6 2e-6 10e-6 4e-6 6e-6} {1.3 0.2 2.1 0.6 0.9}] 6.5e-6 1e-12 \
        "shuffled"
}

test "compression_point takes the first crossing" {
    near [measure::compression_point {1e-6 2e-6 3e-6 4e-6} {0.5 1.5 0.8 3.0}] 1.5e-6 1e-12 "first crossing"
}

test "compression_point fails without a bracket" {
    fails {measure::compression_point {2e-6 4e-6 6e-6} {0.2 0.5 0.9}} "compression never reaches 1 dB up to the largest amplitude 6e-06 (0.9 dB there)"
    fails {measure::compression_point {6e-6 4e-6 2e-6} {0.9 0.5 0.2}} "compression never reaches 1 dB up to the largest amplitude 6e-06 (0.9 dB there)"
    fails {measure::compression_point {2e-6 4e-6 6e-6} {1.1 1.5 2.0}} "compression is already 1.1 dB at the smallest amplitude 2e-06"
    fails {measure::compression_point {2e-6 4e-6} {1.0 2.0}} "compression is already 1 dB at the smallest amplitude 2e-06"
}

test "compression_point rejects bad input" {
    fails {measure::compression_point {2e-6 4e-6} {0.5}} "2 amplitudes for 1 compressions"
    fails {measure::compression_point {2e-6} {0.5}} "a compression point needs at least two amplitudes"
    fails {measure::compression_point {2e-6 -4e-6} {0.5 1.5}} "amplitude must be positive, got -4e-6"
    fails {measure::compression_point {2e-6 4e-6} {0.5 nan}} "compression is not a number: 'nan'"
    fails {measure::compression_point {2e-6 2e-6 4e-6} {0.5 0.7 1.5}} "*given twice"
    fails {measure::compression_point {2e-6 4e-6} {0.5 1.5} 0} "target compression must be positive, got 0"
}

# |Y| script

test "ymag known answer" {
    set figures [ymag_result ymag_known.txt]
    near [dict get $figures ymag_us] 81.0214 2e-4 "ymag_us"
    near [dict get $figures phase_deg] 35.8832 2e-4 "phase_deg"
    near [dict get $figures gain_v_per_a] 2e5 1 "gain_v_per_a"
}

test "ymag reads leading zeros as decimal" {
    set figures [ymag_result ymag_leading_zeros.txt]
    near [dict get $figures ymag_us] 81.0214 2e-4 "ymag_us"
    near [dict get $figures gain_v_per_a] 2e5 1 "gain_v_per_a"
}

test "ymag with V_Y negated" {
    set figures [ymag_result ymag_flipped.txt]
    near [dict get $figures ymag_us] 81.0214 2e-4 "ymag_us"
    near [dict get $figures phase_deg] -35.8832 2e-4 "phase_deg"
}

test "ymag with I and Q swapped in the load reading" {
    set figures [ymag_result ymag_zero_phase.txt]
    near [dict get $figures phase_deg] 35.8832 2e-4 "phase_deg"
    set figures [ymag_result ymag_zero_phase_swapped_load.txt]
    near [dict get $figures ymag_us] 81.0214 2e-4 "ymag_us"
    near [dict get $figures phase_deg] [expr {90.0 - 35.8832}] 2e-4 "phase_deg"
}

test "ymag with I and Q swapped in every reading" {
    # The calibration angle swaps too, so the calibrated phase changes sign
    set figures [ymag_result ymag_swapped.txt]
    near [dict get $figures ymag_us] 81.0214 2e-4 "ymag_us"
    near [dict get $figures phase_deg] -35.8832 2e-4 "phase_deg"
}

test "ymag across the phase wrap" {
    set figures [ymag_result ymag_wrap.txt]
    near [dict get $figures ymag_us] 81.0214 2e-4 "ymag_us"
    near [dict get $figures phase_deg] 35.8832 2e-4 "phase_deg"
}

# Readings of the two-resistor calibration in a scratch file: gain 6 V Ohm at
# -20 deg and 97 Ohm + j113 Ohm in series with every load
proc ymag_two_file {load_z {second_ohm 100e3}} {
    global pi
    set offset {0.0021 -0.0013}
    set gain [list [expr {6.0 * cos(-20.0 * $pi / 180.0)}] [expr {6.0 * sin(-20.0 * $pi / 180.0)}]]
    set series [list 97.0 [expr {2.0 * $pi * 1e6 * 18e-6}]]
    set path [file join [pwd] build tests ymag_two_[clock microseconds].txt]
    set lines [list "excitation_v 0.03" "calibration_ohm 10000" "second_calibration_ohm $second_ohm" \
        [format "offset %.12g %.12g" {*}$offset]]
    foreach {key z} [list calibration {10e3 0} second_calibration [list $second_ohm 0] load $load_z] {
        lappend lines [format "%s %.12g %.12g" $key {*}[series_reading $offset $gain $series $z]]
    }
    write_text $path $lines
    return $path
}

test "ymag with a second calibration resistor" {
    set figures [ymag_result [ymag_two_file [measure::impedance_series_rc 10e3 22e-12 1e6]]]
    near [dict get $figures two_ymag_us] 81.0214 2e-4 "two_ymag_us"
    near [dict get $figures two_phase_deg] 35.8832 2e-4 "two_phase_deg"
    near [dict get $figures series_real_ohm] 97.0 1e-3 "series_real_ohm"
    near [dict get $figures series_imag_ohm] [expr {2.0 * $pi * 1e6 * 18e-6}] 1e-3 "series_imag_ohm"

    # the one-resistor figures beside them keep the series impedance
    set z [list [expr {10e3 + 97.0}] [expr {-1.0 / (2.0 * $pi * 1e6 * 22e-12) + 2.0 * $pi * 1e6 * 18e-6}]]
    set scale [expr {[measure::cabs [list 10097.0 [expr {2.0 * $pi * 1e6 * 18e-6}]]] / 10e3}]
    near [dict get $figures ymag_us] [expr {1e6 * [lindex [measure::admittance_of $z] 0] * $scale}] 2e-4 "ymag_us"
}

test "ymag without a second resistor prints no two-resistor figures" {
    set figures [ymag_result ymag_known.txt]
    if {[dict exists $figures two_ymag_us] || [dict exists $figures series_real_ohm]} {
        error "two-resistor figures without a second resistor: $figures"
    }
}

test "ymag rejects two equal calibration resistors in a computed file" {
    ymag_rejects "the two calibration resistors are equal (10000 Ohm)" [ymag_two_file {33e3 0} 10e3]
}

foreach {label file pattern} {
    "a missing load line" ymag_no_load.txt "*ymag_no_load.txt has no load line"
    "a garbled number" ymag_bad_number.txt "line 5: '0.13174l956' is not a number"
    "a reading with one number" ymag_one_field.txt "line 4: calibration needs 2 number(s), got 1"
    "an unknown line" ymag_unknown_key.txt "line 2: unknown reading 'calibration_ohms'"
    "a repeated line" ymag_repeated.txt "line 6: load is given twice"
    "a calibration equal to the offset" ymag_no_calibration_signal.txt "the calibration reading equals the offset"
    "an empty file" ymag_empty.txt "*ymag_empty.txt has no excitation_v line"
    "a missing file" no_such_file.txt "no such file: *no_such_file.txt"
    "an infinite number" ymag_infinite.txt "line 6: '1e999' is not a finite number"
    "inf" ymag_inf.txt "line 5: 'inf' is not a number"
    "nan" ymag_nan.txt "line 7: 'nan' is not a number"
    "a second resistor without its reading" ymag_two_no_reading.txt
        "*ymag_two_no_reading.txt has a second_calibration_ohm line but no second_calibration line"
    "a second reading without its resistor" ymag_two_no_ohm.txt
        "*ymag_two_no_ohm.txt has a second_calibration line but no second_calibration_ohm line"
    "two equal calibration resistors" ymag_two_equal.txt "the two calibration resistors are equal (10000 Ohm)"
    "a garbled second reading" ymag_two_garbled.txt "line 7: '-0.0O5' is not a number"
} {
    test "ymag rejects $label" [list ymag_rejects $pattern [file join $cases $file]]
}

test "ymag rejects a missing argument" {
    ymag_rejects "usage: ymag.tcl READINGS_FILE"
}

# Cycle extremes

test "cycle_extremes of a growing sine on a negative level" {
    # cycle k holds a sine of amplitude 0.1 (k + 1) around -0.7
    set period 1e-6
    set times [jittered_times 0 4e-6 2e-9 31]
    set values [sample $times {-0.7 + 0.1 * (1 + int($t / 1e-6)) * sin(2.0 * $::pi * 1e6 * $t)}]
    set extremes [measure::cycle_extremes $times $values $period]
    same [llength $extremes] 4 "cycle count"
    set k 0
    foreach pair $extremes {
        set amplitude [expr {0.1 * ($k + 1)}]
        near [lindex $pair 0] [expr {-0.7 - $amplitude}] [expr {1e-4 * ($k + 1)}] "minimum of cycle $k"
        near [lindex $pair 1] [expr {-0.7 + $amplitude}] [expr {1e-4 * ($k + 1)}] "maximum of cycle $k"
        incr k
    }
}

test "cycle_extremes finds a dip before or after the peak" {
    set times [jittered_times 0 2e-6 1e-9 32]
    foreach sign {1.0 -1.0} {
        set values [sample $times "$sign * (\$t > 1.2e-6 && \$t < 1.3e-6 ? -0.05 : (\$t > 1.6e-6 && \$t < 1.7e-6 ? 0.02 : 0.0))"]
        lassign [lindex [measure::cycle_extremes $times $values 1e-6] end] low high
        near $low [expr {$sign > 0 ? -0.05 : -0.02}] 1e-12 "minimum with sign $sign"
        near $high [expr {$sign > 0 ? 0.02 : 0.05}] 1e-12 "maximum with sign $sign"
    }
}

test "cycle_extremes interpolates at the cycle edges" {
    # a ramp has its extremes on the edges, between samples
    set times {0 0.3e-6 0.9e-6 1.6e-6 2.2e-6}
    set values [sample $times {2e6 * $t - 1.0}]
    set extremes [measure::cycle_extremes $times $values 1e-6 0.1e-6]
    same [llength $extremes] 2 "cycle count"
    near [lindex $extremes 0 0] -0.8 1e-12 "start of the first cycle"
    near [lindex $extremes 0 1] 1.2 1e-12 "end of the first cycle"
    near [lindex $extremes 1 1] 3.2 1e-12 "end of the second cycle"
}

test "cycle_extremes rejects bad input" {
    set times {0 1e-7 2e-7 3e-7}
    set values {1 2 3 4}
    fails {measure::cycle_extremes {0 1e-7 1e-7 3e-7} $values 1e-7} "time is not increasing at 1e-7"
    fails {measure::cycle_extremes $times $values 0} "period must be positive, got 0"
    fails {measure::cycle_extremes $times $values 4e-7} "no whole cycle*"
    fails {measure::cycle_extremes $times $values 1e-7 -1e-7} "start -1e-7 is before the record, which begins at 0"
    fails {measure::cycle_extremes $times {1 2 3} 1e-7} "time has 4 points, the signal 3"
    fails {measure::cycle_extremes $times {1 2 nan 4} 1e-7} "signal is not a number: 'nan'"
}

source [file join $root tests post_scripts.tcl]
source [file join $root tests we_ac.tcl]
source [file join $root tests emux.tcl]
source [file join $root tests channel_switch.tcl]
source [file join $root tests logic_flow.tcl]
source [file join $root tests model.tcl]
source [file join $root tests sweep_check.tcl]
source [file join $root tests plots.tcl]
source [file join $root tests parallel.tcl]
source [file join $root tests cpu.tcl]

puts "$passed passed, $failed failed"
exit [expr {($failed > 0 || $passed == 0) ? 1 : 0}]
