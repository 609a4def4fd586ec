#!/usr/bin/env tclsh
# Model sweep of both Randles states, 10 kHz to 1 MHz, with the dynamic range

source [file join [file dirname [file normalize [info script]]] extract.tcl]

proc fail {message} {
    puts stderr "sweep: $message"
    exit 1
}

# Parameter file with the noise density replaced by its value at f
proc parameters_at {base noise_table f folder} {
    set lines {}
    foreach line [split [string trimright [measure::read_text $base] \n] \n] {
        if {[regexp {^inoise_a\s} $line]} {
            set line [format "%-11s %.9g" inoise_a [model::noise_at $noise_table $f]]
        }
        lappend lines $line
    }
    set path [file join $folder [format "params_%g.txt" $f]]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

if {[llength $argv] < 3 || [llength $argv] > 5} {
    fail "usage: sweep.tcl MODEL_RUN_FOLDER TIA_RANGE_POST_LOG OUT_FOLDER ?FREQUENCIES? ?NOISE_SEEDS?"
}
lassign $argv run range_log out frequencies noise_seeds
if {$frequencies eq ""} {
    set frequencies {10e3 20e3 50e3 100e3 200e3 500e3 1e6}
}
if {$noise_seeds eq ""} {
    set noise_seeds 20
}
if {![string is integer -strict $noise_seeds] || $noise_seeds < 2} {
    fail "the noise needs at least 2 seeds, got '$noise_seeds'"
}
file mkdir $out

set excitation_v 30e-3
set calibration_ohm 10e3
set states {
    before {10e3 1000e-12 10e9}
    after  {10e3 500e-12 15e9}
}
set reading_cycles 5

if {[catch {
    set base [file join $run leaquad_model.params]
    measure::read_text $base
    set noise_table [measure::read_table [file join $run noise tia_noise.txt]]
    set range_ua [measure::printed_value [measure::read_text $range_log] range_1db_ua]
    set vvp [model::compile $out]
} message]} {
    fail $message
}

set sweep [open [file join $out sweep.txt] w]
puts $sweep [format "%-7s %-12s %-12s %-12s %-18s %s" state frequency_hz ymag_us phase_deg reference_ymag_us reference_phase_deg]
set summary [dict create]

# A seed of its own for every noisy reading
set reading_index 0
proc next_seed {} {
    global reading_index
    set seed [model::reading_seed 1 $reading_index]
    incr reading_index
    return +seed=$seed
}

foreach f $frequencies {
    if {[catch {
        set params [parameters_at $base $noise_table $f $out]
        set common [list +frequency=$f +reading_cycles=$reading_cycles]
        set offset [model::reading $vvp $params {*}$common +excitation=0 +r_series=$calibration_ohm [next_seed]]
        set calibration [model::reading $vvp $params {*}$common +excitation=$excitation_v \
            +r_series=$calibration_ohm [next_seed]]
        set phases {}
        set reference_phases {}
        foreach {state cell} $states {
            lassign $cell rb cdl rct
            set load [model::reading $vvp $params {*}$common +excitation=$excitation_v \
                +r_series=$rb +c_parallel=$cdl +r_parallel=$rct [next_seed]]
            set result [model::ymag $out readings_${state}_$f $excitation_v $calibration_ohm \
                $offset $calibration $load]
            lassign [measure::admittance_of [measure::impedance_randles $rb $cdl $rct $f]] reference_ymag reference_phase
            puts $sweep [format "%-7s %-12g %-12.6g %-12.6g %-18.6g %.6g" $state $f \
                [dict get $result ymag_us] [dict get $result phase_deg] \
                [expr {$reference_ymag * 1e6}] $reference_phase]
            lappend phases [dict get $result phase_deg]
            lappend reference_phases $reference_phase
        }
        dict set summary $f shift_deg [expr {[lindex $phases 1] - [lindex $phases 0]}]
        dict set summary $f reference_shift_deg [expr {[lindex $reference_phases 1] - [lindex $reference_phases 0]}]

        # Noise of one ADC reading (5 LO cycles) with the excitation off,
        # referred to the input as the current amplitude that reads the same
        set gain [dict get $result gain_v_per_a]
        set values {}
        for {set k 0} {$k < $noise_seeds} {incr k} {
            lappend values [lindex [model::reading $vvp $params {*}$common +excitation=0 \
                +r_series=$calibration_ohm [next_seed]] 0]
        }
        set sigma_v [lindex [measure::mean_sigma $values] 1]
        set noise_a [expr {$sigma_v / $gain}]
        dict set summary $f gain_kohm [expr {$gain / 1e3}]
        dict set summary $f noise_na [expr {$noise_a * 1e9}]
        dict set summary $f range_db [expr {20.0 * log10($range_ua * 1e-6 / $noise_a)}]
    } message]} {
        fail "at $f Hz: $message"
    }
}
close $sweep

# Resistive loads at 1 MHz, noise left out: the error that calibration leaves
# against 1/R. Loads below 4.7 kOhm would pass the input range at 30 mV.
set loads {4.7e3 10e3 22e3 47e3 100e3 220e3 470e3 1e6}
if {[catch {
    set params [parameters_at $base $noise_table 1e6 $out]
    set quiet [file join $out params_quiet.txt]
    set channel [open $quiet w]
    foreach line [split [string trimright [measure::read_text $params] \n] \n] {
        if {[regexp {^inoise_a\s} $line]} {
            set line "inoise_a    0"
        }
        puts $channel $line
    }
    close $channel
    set offset [model::reading $vvp $quiet +excitation=0 +r_series=$calibration_ohm]
    set calibration [model::reading $vvp $quiet +excitation=$excitation_v +r_series=$calibration_ohm]
    set table [open [file join $out loads.txt] w]
    puts $table [format "%-10s %-14s %s" load_ohm ymag_err_pct phase_err_deg]
    foreach r $loads {
        set load [model::reading $vvp $quiet +excitation=$excitation_v +r_series=$r]
        set result [model::ymag $out readings_load_$r $excitation_v $calibration_ohm $offset $calibration $load]
        puts $table [format "%-10g %-14.6g %.6g" $r \
            [expr {100.0 * ([dict get $result ymag_us] * 1e-6 * $r - 1.0)}] [dict get $result phase_deg]]
    }
    close $table
} message]} {
    fail "loads: $message"
}

set channel [open [file join $out summary.txt] w]
puts $channel [format "# input range at 1 dB of TIA compression: %.3g uA peak" $range_ua]
puts $channel [format "%-12s %-14s %-20s %-10s %-16s %s" frequency_hz shift_deg reference_shift_deg gain_kohm noise_na_per_reading range_db]
dict for {f values} $summary {
    dict with values {
        puts $channel [format "%-12g %-14.4f %-20.4f %-10.4g %-20.4g %.1f" $f $shift_deg $reference_shift_deg $gain_kohm $noise_na $range_db]
    }
}
close $channel
puts [measure::read_text [file join $out summary.txt]]
