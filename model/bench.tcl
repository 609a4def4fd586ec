#!/usr/bin/env tclsh
# Model bench: block benches at the corner, the model, and the transistor channel

source [file join [file dirname [file normalize [info script]]] extract.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cpu.tcl]

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this through signoff"
    }
    return $env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# --no-channel stops after the model's own readings, for the short bench
if {$argv ni {{} --no-channel}} {
    error "usage: bench.tcl ?--no-channel?"
}
set with_channel [expr {$argv ne "--no-channel"}]

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]

set lo_period 1e-6
set f_lo [expr {1.0 / $lo_period}]
set reading_cycles 5
set excitation_v 30e-3
set calibration_ohm 10e3
set test_load {+r_series=10e3 +c_parallel=22e-12}

# TIA: transimpedance, pole and input impedance
set log [model::ngspice [file join $folder tia] [model::deck benches/tia_ac.sp $header $netlist]]
set tia_out_v [measure::printed_value $log op_tia_out_v]
set parameters [model::tia_parameters [measure::read_table [file join $folder tia tia_ac.txt]] $f_lo]

# TIA: input-referred noise
model::ngspice [file join $folder noise] [model::deck benches/tia_noise.sp $header $netlist]
set noise_table [measure::read_table [file join $folder noise tia_noise.txt]]
dict set parameters inoise_a [model::noise_at $noise_table $f_lo]

# The same TIA figures in the low range. The mixers are taken at the high
# range's TIA_OUT level in both ranges.
set low_log [model::ngspice [file join $folder tia_low] [model::deck benches/tia_ac.sp $header $netlist {range 1}]]
set low [model::tia_parameters [measure::read_table [file join $folder tia_low tia_ac.txt]] $f_lo]
model::ngspice [file join $folder noise_low] [model::deck benches/tia_noise.sp $header $netlist {range 1}]
dict set low inoise_a [model::noise_at [measure::read_table [file join $folder noise_low tia_noise.txt]] $f_lo]
foreach {name low_name} {zt_ohm zt_low_ohm pole_hz pole_low_hz zin_ohm zin_low_ohm zin_h zin_low_h inoise_a inoise_low_a} {
    dict set parameters $low_name [dict get $low $name]
}

# Mixers at the TIA's output level: output low-pass, then conversion gain and offset
model::ngspice [file join $folder mixer_ac] \
    [model::deck benches/model/mixer_ac.sp $header $netlist [list tia_out_v $tia_out_v]]
dict set parameters tau_s [model::output_tau [measure::read_table [file join $folder mixer_ac mixer_ac.txt]]]

set mixer_folder [file join $folder mixer_tran]
model::ngspice $mixer_folder \
    [model::deck benches/model/mixer_tran.sp $header $netlist [list tia_out_v $tia_out_v]]
set parameters [dict merge $parameters [model::mixer_parameters \
    [measure::read_table [file join $mixer_folder mixer_idle.txt]] \
    [measure::read_table [file join $mixer_folder mixer_signal.txt]] $lo_period $reading_cycles]]

set params [file join $folder leaquad_model.params]
model::write_parameters $params $parameters "Leaquad model parameters at $corner, from the model bench's block benches"
dict for {name value} $parameters {
    figure $name $value
}

# Model: offset, calibration and test load readings, a noise seed each.
# The first set gives the figures and the spread is taken over every set.
set seed [model::run_seed [array get env SIGNOFF_SEED] $header]
set vvp [model::compile $folder]
set sets 8
set ymags {}
set phases {}
for {set k 0} {$k < $sets} {incr k} {
    lassign [lmap index {0 1 2} {model::reading_seed $seed [expr {3 * $k + $index}]}] \
        offset_seed calibration_seed load_seed
    set result [model::ymag $folder model_readings_$k $excitation_v $calibration_ohm \
        [model::reading $vvp $params +excitation=0 +r_series=$calibration_ohm +seed=$offset_seed] \
        [model::reading $vvp $params +excitation=$excitation_v +r_series=$calibration_ohm +seed=$calibration_seed] \
        [model::reading $vvp $params +excitation=$excitation_v {*}$test_load +seed=$load_seed]]
    if {$k == 0} {
        set model_result $result
    }
    lappend ymags [dict get $result ymag_us]
    lappend phases [dict get $result phase_deg]
}

figure model_ymag_us [dict get $model_result ymag_us]
figure model_ymag_sigma_us [lindex [measure::mean_sigma $ymags] 1]
figure model_phase_deg [dict get $model_result phase_deg]
figure model_phase_sigma_deg [lindex [measure::mean_sigma $phases] 1]
figure model_gain_kohm [expr {[dict get $model_result gain_v_per_a] / 1e3}]

# The same readings in the low range, two noise seeds
set low_ymags {}
for {set k 0} {$k < 2} {incr k} {
    lassign [lmap index {0 1 2} {model::reading_seed $seed [expr {3 * ($sets + $k) + $index}]}] \
        offset_seed calibration_seed load_seed
    set result [model::ymag $folder model_low_readings_$k $excitation_v $calibration_ohm \
        [model::reading $vvp $params +range=1 +excitation=0 +r_series=$calibration_ohm +seed=$offset_seed] \
        [model::reading $vvp $params +range=1 +excitation=$excitation_v +r_series=$calibration_ohm +seed=$calibration_seed] \
        [model::reading $vvp $params +range=1 +excitation=$excitation_v {*}$test_load +seed=$load_seed]]
    if {$k == 0} {
        set model_low_result $result
    }
    lappend low_ymags [dict get $result ymag_us]
}
figure model_low_ymag_us [dict get $model_low_result ymag_us]
figure model_low_phase_deg [dict get $model_low_result phase_deg]
figure model_low_gain_kohm [expr {[dict get $model_low_result gain_v_per_a] / 1e3}]
if {!$with_channel} {
    figure cpu_s [cpu::seconds [pid] 1]
    exit 0
}

# Transistors: the whole channel on the same readings, in both ranges
proc channel_readings {folder} {
    global lo_period reading_cycles
    set readings {}
    foreach name {offset calibration test_load} {
        set table [measure::read_table [file join $folder $name.txt]]
        set pair {}
        foreach output {vx vy} {
            lappend pair [measure::tail_average [dict get $table time] [dict get $table $output] \
                $lo_period $reading_cycles]
        }
        lappend readings $pair
    }
    return $readings
}

set channel_folder [file join $folder channel]
model::ngspice $channel_folder [model::deck benches/channel_admittance.sp $header $netlist]
set channel_result [model::ymag $folder channel_readings $excitation_v $calibration_ohm \
    {*}[channel_readings $channel_folder]]
# The low range's transistor readings cost as much again, so they run at the
# typical corner only; the model's low-range figures above are printed at
# every corner.
set low_channel [expr {$corner eq "tt_1v80_27C"}]
if {$low_channel} {
    set channel_low_folder [file join $folder channel_low]
    model::ngspice $channel_low_folder [model::deck benches/channel_admittance.sp $header $netlist {range 1}]
    set channel_low_result [model::ymag $folder channel_low_readings $excitation_v $calibration_ohm \
        {*}[channel_readings $channel_low_folder]]
} else {
    puts "note: the low range's transistor comparison runs at tt_1v80_27C only"
}

# Agreement
set reference [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 $f_lo]]
figure channel_ymag_us [dict get $channel_result ymag_us]
figure channel_phase_deg [dict get $channel_result phase_deg]
figure channel_gain_kohm [expr {[dict get $channel_result gain_v_per_a] / 1e3}]
figure gain_diff_pct [expr {100.0 * abs([dict get $model_result gain_v_per_a] / [dict get $channel_result gain_v_per_a] - 1.0)}]
figure reference_ymag_us [expr {[lindex $reference 0] * 1e6}]
figure ymag_diff_pct [expr {100.0 * abs([dict get $model_result ymag_us] / [dict get $channel_result ymag_us] - 1.0)}]
figure phase_diff_deg [expr {abs([dict get $model_result phase_deg] - [dict get $channel_result phase_deg])}]
if {$low_channel} {
    figure channel_low_ymag_us [dict get $channel_low_result ymag_us]
    figure channel_low_gain_kohm [expr {[dict get $channel_low_result gain_v_per_a] / 1e3}]
    figure low_gain_diff_pct [expr {100.0 * abs([dict get $model_low_result gain_v_per_a] / [dict get $channel_low_result gain_v_per_a] - 1.0)}]
    figure low_ymag_diff_pct [expr {100.0 * abs([dict get $model_low_result ymag_us] / [dict get $channel_low_result ymag_us] - 1.0)}]
    figure low_phase_diff_deg [expr {abs([dict get $model_low_result phase_deg] - [dict get $channel_low_result phase_deg])}]
}
figure cpu_s [cpu::seconds [pid] 1]
