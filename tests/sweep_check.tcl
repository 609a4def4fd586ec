# Known-answer tests for the post script of the Randles sweep points

# One reading over 20 LO cycles of the given period, 200 samples a cycle. The
# outputs approach their final values from the offset with time constant tau,
# carry the mixers' ripple at 2 f_LO, and over the last five cycles one period
# of a slow sine of 50 uV, which the five-cycle average must not see.
proc sweep_reading {folder name period offset final tau} {
    lassign $offset x0 y0
    lassign $final x1 y1
    set points [expr {20 * 200}]
    set channel [open [file join $folder $name] w]
    puts $channel "time vx vy idd el"
    for {set k 0} {$k <= $points} {incr k} {
        set t [expr {$k * $period / 200.0}]
        set approach [expr {$tau > 0 ? 1.0 - exp(-$t / $tau) : 1.0}]
        set ripple [expr {0.02 * sin(4.0 * $::pi * $t / $period)}]
        set wobble [expr {$k > 3000 ? 50e-6 * sin(2.0 * $::pi * ($k - 3000) / 1000.0) : 0.0}]
        puts $channel [format "%.12e %.12e %.12e %.12e %.12e" $t \
            [expr {$x0 + ($x1 - $x0) * $approach + $ripple + $wobble}] \
            [expr {$y0 + ($y1 - $y0) * $approach - $ripple - $wobble}] 170e-6 0.45]
    }
    close $channel
}

# Admittance of R_B in series with C_DL at f, R_CT left out: {|Y| phase_deg}
proc sweep_ideal {cdl f} {
    set reactance [expr {1.0 / (2.0 * $::pi * $f * $cdl)}]
    list [expr {1.0 / hypot(10e3, $reactance)}] [expr {atan2($reactance, 10e3) * 180.0 / $::pi}]
}

# Offset plus G V_e Y with a gain of 25 kOhm and the channel's own rotation
proc sweep_value {offset admittance} {
    lassign $offset x0 y0
    lassign $admittance ymag phase_deg
    set angle [expr {($phase_deg + 25.0) * $::pi / 180.0}]
    set magnitude [expr {25e3 * 30e-3 * $ymag}]
    list [expr {$x0 + $magnitude * cos($angle)}] [expr {$y0 + $magnitude * sin($angle)}]
}

# Both Randles states read with known errors {ymag_pct phase_deg}
proc sweep_folder {period_us before_error after_error {taus {0.7 1.5}}} {
    set folder [file join [pwd] build tests sweep[clock microseconds]]
    file mkdir $folder
    set period [expr {1e-6 * $period_us}]
    set f [expr {1.0 / $period}]
    set offset {0.004 -0.002}
    lassign $taus before_tau after_tau
    sweep_reading $folder offset.txt $period $offset $offset 0
    sweep_reading $folder calibration.txt $period $offset [sweep_value $offset {1e-4 0}] [expr {0.3 * $period}]
    foreach {state cdl error tau} [list before 1000e-12 $before_error $before_tau after 500e-12 $after_error $after_tau] {
        lassign [sweep_ideal $cdl $f] ymag phase
        lassign $error ymag_pct phase_deg
        set admittance [list [expr {$ymag * (1.0 + $ymag_pct / 100.0)}] [expr {$phase + $phase_deg}]]
        sweep_reading $folder $state.txt $period $offset [sweep_value $offset $admittance] [expr {$tau * $period}]
    }
    sweep_log $folder "op_el_mv = 0.1\nlo_period_us = $period_us"
    return $folder
}

proc sweep_log {folder text} {
    set channel [open [file join $folder run.log] w]
    puts $channel $text
    close $channel
}

proc sweep_run {folder} {
    lassign [run_post_args randles_sweep.tcl $folder] code figures output
    if {$code == 0} {
        foreach line [split $output \n] {
            if {![regexp {^(\w+) = (\S+)$} $line]} {
                error "randles_sweep printed a line that is not 'name = number': '$line'"
            }
        }
    }
    set single [dict create]
    dict for {name values} $figures {
        if {[llength $values] != 1} {
            error "randles_sweep printed $name [llength $values] times"
        }
        dict set single $name [lindex $values 0]
    }
    list $code $single $output
}

proc sweep_result {folder} {
    lassign [sweep_run $folder] code figures output
    if {$code != 0} {
        error "randles_sweep failed: $output"
    }
    return $figures
}

proc sweep_rejects {folder pattern} {
    lassign [sweep_run $folder] code figures output
    if {$code == 0} {
        error "randles_sweep passed on bad input"
    }
    if {![string match $pattern $output]} {
        error "randles_sweep said '$output', expected '$pattern'"
    }
}

# Whole-cycle settling of an exponential approach, as in the channel_tt tests,
# with tau in LO periods
proc sweep_settle {final tau} {
    set offset {0.004 -0.002}
    set band [expr {0.005 * hypot([lindex $final 0], [lindex $final 1])}]
    set shape [expr {$tau * (1.0 - exp(-1.0 / $tau))}]
    set count 0
    for {set k 0} {$k < 20} {incr k} {
        foreach start $offset end $final {
            if {abs($end - $start) * $shape * exp(-$k / $tau) > $band} {
                set count [expr {$k + 2}]
            }
        }
    }
    return $count
}

# At 100 kHz the cell reads 98.76 uS at 9.04 deg before and 95.29 uS at 17.66 deg after
test "randles_sweep finds known |Y| and phase at 100 kHz" {
    same [format %.2f [expr {1e6 * [lindex [sweep_ideal 1000e-12 100e3] 0]}]] 98.76 "ideal |Y| before"
    same [format %.2f [lindex [sweep_ideal 500e-12 100e3] 1]] 17.66 "ideal phase after"
    set figures [sweep_result [sweep_folder 10 {1.0 0.5} {-2.0 -0.3}]]
    lassign [sweep_ideal 1000e-12 100e3] ymag_before phase_before
    lassign [sweep_ideal 500e-12 100e3] ymag_after phase_after
    near [dict get $figures ymag_before_us] [expr {1.01e6 * $ymag_before}] 5e-3 "ymag_before_us"
    near [dict get $figures phase_before_deg] [expr {$phase_before + 0.5}] 1e-3 "phase_before_deg"
    near [dict get $figures ymag_after_us] [expr {0.98e6 * $ymag_after}] 5e-3 "ymag_after_us"
    near [dict get $figures phase_after_deg] [expr {$phase_after - 0.3}] 1e-3 "phase_after_deg"
    near [dict get $figures ymag_err_before_pct] 1.0 5e-3 "ymag_err_before_pct"
    near [dict get $figures phase_err_before_deg] 0.5 1e-3 "phase_err_before_deg"
    near [dict get $figures ymag_err_after_pct] -2.0 5e-3 "ymag_err_after_pct"
    near [dict get $figures phase_err_after_deg] -0.3 1e-3 "phase_err_after_deg"
    near [dict get $figures phase_shift_deg] [expr {$phase_after - 0.3 - $phase_before - 0.5}] 2e-3 \
        "phase_shift_deg"
}

# At 10 kHz the cell reads 53.20 uS at 57.86 deg before and 29.97 uS at 72.56 deg after
test "randles_sweep finds known |Y| and phase at 10 kHz with the errors the other way" {
    same [format %.2f [expr {1e6 * [lindex [sweep_ideal 500e-12 10e3] 0]}]] 29.97 "ideal |Y| after"
    same [format %.2f [lindex [sweep_ideal 1000e-12 10e3] 1]] 57.86 "ideal phase before"
    set figures [sweep_result [sweep_folder 100 {-1.5 -0.8} {0.7 0.4}]]
    lassign [sweep_ideal 1000e-12 10e3] ymag_before phase_before
    lassign [sweep_ideal 500e-12 10e3] ymag_after phase_after
    near [dict get $figures ymag_before_us] [expr {0.985e6 * $ymag_before}] 3e-3 "ymag_before_us"
    near [dict get $figures phase_before_deg] [expr {$phase_before - 0.8}] 1e-3 "phase_before_deg"
    near [dict get $figures ymag_after_us] [expr {1.007e6 * $ymag_after}] 3e-3 "ymag_after_us"
    near [dict get $figures phase_after_deg] [expr {$phase_after + 0.4}] 1e-3 "phase_after_deg"
    near [dict get $figures ymag_err_before_pct] -1.5 5e-3 "ymag_err_before_pct"
    near [dict get $figures phase_err_after_deg] 0.4 1e-3 "phase_err_after_deg"
    near [dict get $figures phase_shift_deg] [expr {$phase_after - $phase_before + 1.2}] 2e-3 "phase_shift_deg"
}

test "randles_sweep counts settling in LO cycles of the deck's period" {
    set figures [sweep_result [sweep_folder 100 {0 0} {0 0} {0.7 1.5}]]
    set offset {0.004 -0.002}
    set before [sweep_settle [sweep_value $offset [sweep_ideal 1000e-12 10e3]] 0.7]
    set after [sweep_settle [sweep_value $offset [sweep_ideal 500e-12 10e3]] 1.5]
    if {$before == $after} {
        error "the input cannot tell the two states apart"
    }
    same [dict get $figures settle_before_cycles] $before "settle_before_cycles"
    same [dict get $figures settle_after_cycles] $after "settle_after_cycles"
}

test "randles_sweep rejects a missing reading" {
    set folder [sweep_folder 10 {0 0} {0 0}]
    file delete [file join $folder after.txt]
    sweep_rejects $folder "*after.txt*"
}

test "randles_sweep rejects a garbled reading" {
    set folder [sweep_folder 10 {0 0} {0 0}]
    set path [file join $folder calibration.txt]
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    lset lines 100 [string map {e-0 e-O} [lindex $lines 100]]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    sweep_rejects $folder "*calibration.txt line 101*not a number*"
}

test "randles_sweep rejects a log with no LO period, a garbled one or two" {
    set folder [sweep_folder 10 {0 0} {0 0}]
    sweep_log $folder "op_el_mv = 0.1"
    sweep_rejects $folder "*no lo_period_us is printed*"
    sweep_log $folder "op_el_mv = 0.1\nlo_period_us = 1O"
    sweep_rejects $folder "*not a number*"
    sweep_log $folder "op_el_mv = 0.1\nlo_period_us = -10"
    sweep_rejects $folder "*must be positive*"
    sweep_log $folder "op_el_mv = 0.1\nlo_period_us = 10\nlo_period_us = 100"
    sweep_rejects $folder "*lo_period_us is printed more than once*"
}

test "randles_sweep rejects a record too short to settle" {
    sweep_rejects [sweep_folder 10 {0 0} {0 0} {0.7 4.0}] "*too short*"
}
