# Tests of the real-number model and of its parameter extraction
# Sourced by tests/run.tcl, which provides the harness.

source [file join $root model extract.tcl]

set model_folder [file join [pwd] build tests model_[clock microseconds]]
file mkdir $model_folder
set model_vvp [model::compile $model_folder]
set ideal_params [file join $cases model_params_ideal.txt]

# Calibrated |Y| (uS) and phase of a load read by the model with the ideal parameters
proc model_admittance {load_args} {
    global model_vvp ideal_params model_folder
    set offset [model::reading $model_vvp $ideal_params +excitation=0 +r_series=10e3]
    set calibration [model::reading $model_vvp $ideal_params +r_series=10e3]
    set load [model::reading $model_vvp $ideal_params {*}$load_args]
    model::ymag $model_folder readings 0.03 10e3 $offset $calibration $load
}

# What calibration reads for a load Z behind the 50 Ohm source, with the ideal
# parameters' 1 Ohm input resistance: Y (R_cal + 51) / R_cal, Y = 1 / (Z + 51)
proc expected_admittance {z} {
    set y [measure::admittance_of [list [expr {[lindex $z 0] + 51.0}] [lindex $z 1]]]
    list [expr {[lindex $y 0] * 1e6 * (10e3 + 51.0) / 10e3}] [lindex $y 1]
}

test "model reads a resistor as its conductance at 0 deg" {
    set result [model_admittance {+r_series=4.7e3}]
    lassign [expected_admittance {4.7e3 0}] ymag phase
    near [dict get $result ymag_us] $ymag [expr {0.001 * $ymag}] "|Y|"
    near [dict get $result phase_deg] 0 0.05 "phase"
}

test "model reads a capacitor as wC at +90 deg" {
    set result [model_admittance {+r_series=0 +c_parallel=10e-12}]
    lassign [expected_admittance [list 0 [expr {-1.0 / (2 * $pi * 1e6 * 10e-12)}]]] ymag phase
    near [dict get $result ymag_us] $ymag [expr {0.002 * $ymag}] "|Y|"
    near [dict get $result phase_deg] $phase 0.05 "phase"
    near $ymag 63.15 0.1 "expected |Y|"
}

test "model reads 10 kOhm + 22 pF" {
    set result [model_admittance {+r_series=10e3 +c_parallel=22e-12}]
    lassign [expected_admittance [measure::impedance_series_rc 10e3 22e-12 1e6]] ymag phase
    near [dict get $result ymag_us] $ymag [expr {0.002 * $ymag}] "|Y|"
    near [dict get $result phase_deg] $phase 0.05 "phase"
}

test "model V_Y changes sign with the LO Q pair swapped" {
    set straight [model::reading $model_vvp $ideal_params +r_series=10e3 +c_parallel=22e-12]
    set swapped [model::reading $model_vvp $ideal_params +r_series=10e3 +c_parallel=22e-12 +swap_q]
    # offsets of the ideal parameters, added after the mixers
    set vy [expr {[lindex $straight 1] + 0.003}]
    set vy_swapped [expr {[lindex $swapped 1] + 0.003}]
    if {abs($vy) < 0.01} {
        error "V_Y is too small to test: $vy"
    }
    near $vy_swapped [expr {-$vy}] [expr {0.001 * abs($vy)}] "V_Y with LOQ swapped"
    near [lindex $swapped 0] [lindex $straight 0] 1e-9 "V_X with LOQ swapped"
}

test "model adds its offsets with the excitation off" {
    lassign [model::reading $model_vvp $ideal_params +excitation=0] vx vy
    near $vx 0.002 1e-6 "V_X"
    near $vy -0.003 1e-6 "V_Y"
}

test "model noise over a reading's average" {
    # 5 LO cycles at 1 MHz average over 5 us, so sigma = A Zt i_n / sqrt(2 * 5 us)
    set params [file join $cases model_params_noisy.txt]
    set values {}
    for {set seed 1} {$seed <= 20} {incr seed} {
        lappend values [lindex [model::reading $model_vvp $params +excitation=0 +settle_cycles=1 +seed=$seed] 0]
    }
    lassign [measure::mean_sigma $values] mean sigma
    set expected [expr {0.37 * $pi / 2 * 68000 * 3e-12 / sqrt(2 * 5e-6)}]
    near $sigma $expected [expr {0.35 * $expected}] "sigma of V_X"
    same [lindex [model::reading $model_vvp $params +excitation=0 +settle_cycles=1 +seed=7] 0] [lindex $values 6] "a repeated seed"
}

# Known answers of the electrode, the input impedance, the wiring and the pole

proc parameters_of {path} {
    set result [dict create]
    foreach row [measure::read_rows $path] {
        lassign [lindex $row 1] name value
        if {[string index $name 0] ne "#"} {
            dict set result $name [measure::parse_number $value]
        }
    }
    return $result
}

# V_X + jV_Y of a reading less the offsets, written out from the model's
# equations: 50 Ohm, the load, Z_in || 2 pF, the wiring's share, the
# transimpedance with its pole, and the mixer gain
proc expected_reading {params f excitation z} {
    global pi
    set omega [expr {2.0 * $pi * $f}]
    set input [list [dict get $params zin_ohm] [expr {$omega * [dict get $params zin_h]}]]
    set wiring [list 0.0 [expr {-1.0 / ($omega * 2e-12)}]]
    set sum [list [expr {[lindex $input 0] + [lindex $wiring 0]}] [expr {[lindex $input 1] + [lindex $wiring 1]}]]
    set el [measure::cdiv [measure::cmul $input $wiring] $sum]
    set total [list [expr {50.0 + [lindex $z 0] + [lindex $el 0]}] [expr {[lindex $z 1] + [lindex $el 1]}]]
    set current [measure::cmul [measure::cdiv [list $excitation 0.0] $total] [measure::cdiv $wiring $sum]]
    set tia [measure::cdiv [list [dict get $params zt_ohm] 0.0] [list 1.0 [expr {$f / [dict get $params pole_hz]}]]]
    set v [measure::cmul $tia $current]
    list [expr {[dict get $params gain_i] * [lindex $v 0]}] [expr {[dict get $params gain_q] * [lindex $v 1]}]
}

# A raw reading against expected_reading. TIA_OUT reaches the mixers one
# sample late, which is 0.36 deg at 1000 samples a cycle.
proc check_reading {file load_args z {f 1e6}} {
    global model_vvp cases
    set path [file join $cases $file]
    set params [parameters_of $path]
    lassign [model::reading $model_vvp $path +frequency=$f {*}$load_args] vx vy
    set measured [list [expr {$vx - [dict get $params offset_x_v]}] [expr {$vy - [dict get $params offset_y_v]}]]
    set expected [expected_reading $params $f 0.03 $z]
    near [expr {[measure::cabs $measured] / [measure::cabs $expected]}] 1.0 1e-4 "magnitude against [measure::cabs $expected] V"
    near [measure::wrap_deg [expr {[measure::carg_deg $measured] - [measure::carg_deg $expected]}]] -0.36 0.01 \
        "phase against [measure::carg_deg $expected] deg"
    return $expected
}

test "model input impedance of 47 Ohm + 18 uH" {
    # 1 kOhm: the current lags by atan(113 / 1097) = 5.9 deg, and leads by as much with the sign slipped
    set expected [check_reading model_params_inductive.txt {+r_series=1e3} {1e3 0}]
    near [measure::carg_deg $expected] -8.789 0.001 "expected phase"

    # calibrated on 10 kOhm, 10 kOhm + 22 pF reads |10097 + j113| / |Z + 97 + j113|
    set path [file join $cases model_params_inductive.txt]
    set result [model::ymag $model_folder inductive 0.03 10e3 \
        [model::reading $model_vvp $path +excitation=0] [model::reading $model_vvp $path] \
        [model::reading $model_vvp $path +c_parallel=22e-12]]
    set reactance [expr {2.0 * $pi * 1e6 * 18e-6}]
    set z [measure::impedance_series_rc 10e3 22e-12 1e6]
    set seen [list [expr {[lindex $z 0] + 97.0}] [expr {[lindex $z 1] + $reactance}]]
    set scale [expr {[measure::cabs [list 10097.0 $reactance]] / 10e3}]
    set ymag [expr {1e6 * $scale / [measure::cabs $seen]}]
    near [dict get $result ymag_us] $ymag [expr {2e-4 * $ymag}] "|Y|"
    near $ymag 81.725 0.001 "expected |Y|"
    set phase [expr {atan2($reactance, 10097.0) * 180.0 / $pi - [measure::carg_deg $seen]}]
    near [dict get $result phase_deg] $phase 0.01 "phase"
}

test "model wiring takes most of the current from a 200 kOhm input" {
    # 2 pF is -j79.6 kOhm at 1 MHz, so the TIA gets 0.37 of the series current, lagging by 68 deg
    set expected [check_reading model_params_wiring.txt {+r_series=10e3} {10e3 0}]
    near [measure::cabs $expected] 3.5633e-3 1e-7 "expected magnitude"
}

test "model pole at f_LO" {
    set expected [check_reading model_params_slow_pole.txt {+r_series=10e3} {10e3 0}]
    near [measure::carg_deg $expected] -45.0 0.01 "expected phase"
    check_reading model_params_slow_pole.txt {+r_series=10e3} {10e3 0} 100e3
    check_reading model_params_ideal.txt {+r_series=10e3} {10e3 0}
}

test "model conversion gain G from calibration" {
    # G = 0.37 * 68 kOhm / |1 + j/20| * 10 kOhm / 10051 Ohm = 25.001 kV/A
    set expected [expr {0.37 * 68e3 / hypot(1.0, 1e6 / 20e6) * 10e3 / 10051.0}]
    set path [file join $cases model_params_ideal.txt]
    set result [model::ymag $model_folder gain 0.03 10e3 [model::reading $model_vvp $path +excitation=0] \
        [model::reading $model_vvp $path] [model::reading $model_vvp $path +c_parallel=22e-12]]
    near [dict get $result gain_v_per_a] $expected [expr {1e-4 * $expected}] "G"
    near $expected 25001 1 "expected G"

    set path [file join $cases model_params_slow_pole.txt]
    set result [model::ymag $model_folder gain 0.03 10e3 [model::reading $model_vvp $path +excitation=0] \
        [model::reading $model_vvp $path] [model::reading $model_vvp $path +c_parallel=22e-12]]
    set expected [expr {0.37 * 68e3 / sqrt(2.0) * 10e3 / 10051.0}]
    near [dict get $result gain_v_per_a] $expected [expr {1e-4 * $expected}] "G with the pole at f_LO"
}

# Seeds

test "model readings with two seeds differ" {
    set params [file join $cases model_params_noisy.txt]
    set first [model::reading $model_vvp $params +excitation=0 +settle_cycles=1 +seed=[model::reading_seed 1 0]]
    set second [model::reading $model_vvp $params +excitation=0 +settle_cycles=1 +seed=[model::reading_seed 1 1]]
    if {[lindex $first 0] == [lindex $second 0] || [lindex $first 1] == [lindex $second 1]} {
        error "seeds [model::reading_seed 1 0] and [model::reading_seed 1 1] read the same: $first"
    }
    same [model::reading $model_vvp $params +excitation=0 +settle_cycles=1 +seed=[model::reading_seed 1 0]] $first \
        "the first seed again"
}

test "reading_seed gives every reading of a run its own seed" {
    set seeds [dict create]
    foreach base {0 1 2} {
        for {set index 0} {$index < 24} {incr index} {
            dict set seeds [model::reading_seed $base $index] 1
        }
    }
    same [dict size $seeds] 72 "distinct seeds"
    same [model::reading_seed 1 0] 1001 "seed of run 1, reading 0"
    same [model::reading_seed 1 5] 1006 "seed of run 1, reading 5"
    same [model::reading_seed 4294967296 0] [expr {4294967296000 % 2147483647 + 1}] "seed of a large run seed"
    fails {model::reading_seed 1.5 0} "seed must be a whole number of at least 0, got '1.5'"
    fails {model::reading_seed 1 -1} "reading index must be a whole number of at least 0, got '-1'"
    fails {model::reading_seed 1 1000} "reading index 1000 is beyond the 1000 readings a seed covers"
}

test "run_seed takes SIGNOFF_SEED, else the header's seed" {
    set header [file join $model_folder header.spice]
    write_text $header {"* corner" ".option seed=7" ".lib models tt"}
    same [model::run_seed {SIGNOFF_SEED 12} $header] 12 "from the environment"
    same [model::run_seed {} $header] 7 "from the header"
    same [model::run_seed {SIGNOFF_SEED ""} $header] 7 "from the header with an empty variable"
    fails {model::run_seed {SIGNOFF_SEED x3} $header} "the run's seed is not a whole number: 'x3'"
    write_text $header {"* corner" ".lib models tt"}
    fails {model::run_seed {} $header} "SIGNOFF_SEED is not set and $header gives no single seed"
}

test "model rejects a bad parameter file" {
    foreach {name pattern} {
        no_such_file.txt "*no parameter file*"
        model_params_garbled.txt "*line 3: expected a name and a number*"
        model_params_short.txt "*has no tau_s*"
        model_params_unknown.txt "*unknown parameter tau_i_s*"
        model_params_repeated.txt "*zt_ohm is given twice*"
        model_params_infinite.txt "*line 3: pole_hz is not a finite number*"
        model_params_negative_infinite.txt "*line 2: zt_ohm is not a finite number*"
    } {
        fails {model::reading $model_vvp [file join $cases $name]} "the model failed: $pattern"
    }
}

test "model needs its parameter file named" {
    if {![catch {exec vvp -n $model_vvp 2>@1} output] || ![string match "*no +params=FILE*" $output]} {
        error "the model ran without +params: $output"
    }
}

# Extraction

# A wrdata-style table: header names, complex columns written twice
proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
    measure::read_table $path
}

proc one_pole_rows {zt0 pole r l} {
    global pi
    set rows {}
    foreach f [log_grid 1e4 1e8 20] {
        set x [expr {$f / $pole}]
        set re [expr {$zt0 / (1 + $x * $x)}]
        set im [expr {-$zt0 * $x / (1 + $x * $x)}]
        lappend rows [list $f $re $im $r [expr {2 * $pi * $f * $l}]]
    }
    return $rows
}

test "tia_parameters of a one-pole TIA" {
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} \
        [one_pole_rows 70e3 20e6 45 18e-6]]
    set result [model::tia_parameters $table 1e6]
    near [dict get $result zt_ohm] 70e3 [expr {0.001 * 70e3}] "zt"
    near [dict get $result pole_hz] 20e6 [expr {0.01 * 20e6}] "pole"
    near [dict get $result zin_ohm] 45 0.01 "input resistance"
    near [dict get $result zin_h] 18e-6 1e-8 "input inductance"
}

# A shelf from a pole at 50 kHz and a zero at 51.4 kHz takes 2.7 % off |zt|
# above 100 kHz, as the reference filter does in the drawn TIA
proc shelf_rows {zt0 pole} {
    set rows {}
    foreach f [log_grid 1e4 1e8 40] {
        set shelf [measure::cdiv [list 1.0 [expr {$f / 51.4e3}]] [list 1.0 [expr {$f / 50e3}]]]
        set zt [measure::cdiv [measure::cmul [list $zt0 0.0] $shelf] [list 1.0 [expr {$f / $pole}]]]
        lappend rows [list $f {*}$zt 45 [expr {2 * $::pi * $f * 18e-6}]]
    }
    return $rows
}

test "tia_parameters fits the transimpedance at f_LO" {
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} [shelf_rows 70e3 20e6]]
    set result [model::tia_parameters $table 1e6]
    set pole [dict get $result pole_hz]
    set at_lo [expr {70e3 * hypot(1.0, 1e6 / 51.4e3) / hypot(1.0, 1e6 / 50e3) / hypot(1.0, 1e6 / 20e6)}]
    near [expr {[dict get $result zt_ohm] / hypot(1.0, 1e6 / $pole)}] $at_lo [expr {1e-4 * $at_lo}] "|zt| of the model at f_LO"
    near [dict get $result zt_ohm] [expr {$at_lo * hypot(1.0, 1e6 / 20e6)}] [expr {3e-3 * $at_lo}] "zt"
    near $at_lo 68014 1 "expected |zt| at f_LO"

    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} [shelf_rows -70e3 20e6]]
    set result [model::tia_parameters $table 1e6]
    near [expr {[dict get $result zt_ohm] / hypot(1.0, 1e6 / [dict get $result pole_hz])}] [expr {-$at_lo}] \
        [expr {1e-4 * $at_lo}] "inverting |zt| at f_LO"
}

test "tia_parameters keeps the sign of an inverting TIA" {
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} \
        [one_pole_rows -70e3 20e6 45 18e-6]]
    near [dict get [model::tia_parameters $table 1e6] zt_ohm] -70e3 70 "zt"
}

test "tia_parameters rejects a TIA without a pole or with a reactive low end" {
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} \
        [one_pole_rows 70e3 1e10 45 18e-6]]
    fails {model::tia_parameters $table 1e6} "*never falls 3 dB*"
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} \
        [one_pole_rows 70e3 1e5 45 18e-6]]
    fails {model::tia_parameters $table 1e6} "*is not real*"
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt zin zin} \
        [one_pole_rows 70e3 20e6 45 -18e-6]]
    fails {model::tia_parameters $table 1e6} "*is capacitive*"
    set table [write_table [file join $model_folder tia_ac.txt] {frequency zt zt} {{1e4 1 0} {1e5 1 0}}]
    fails {model::tia_parameters $table 1e6} "*no complex column zin*"
}

test "noise_at interpolates in log-log" {
    # 1/f below 100 kHz, white above
    set rows {}
    foreach f [log_grid 1e3 1e7 10] {
        lappend rows [list $f [expr {2e-12 * sqrt(1 + 1e5 / $f)}]]
    }
    set table [write_table [file join $model_folder noise.txt] {frequency inoise} $rows]
    near [model::noise_at $table 1e6] [expr {2e-12 * sqrt(1.1)}] 1e-15 "at a table point"
    near [model::noise_at $table 1e4] [expr {2e-12 * sqrt(11)}] 2e-14 "at 10 kHz"
    fails {model::noise_at $table 1e8} "*outside the table*"
}

test "output_tau of an RC low-pass" {
    set tau 2e-6
    set rows {}
    foreach f [log_grid 1e3 1e7 20] {
        set x [expr {2 * $pi * $f * $tau}]
        lappend rows [list $f [expr {0.5 / (1 + $x * $x)}] [expr {-0.5 * $x / (1 + $x * $x)}]]
    }
    set table [write_table [file join $model_folder mixer_ac.txt] {frequency gain gain} $rows]
    near [model::output_tau $table] $tau [expr {0.01 * $tau}] "tau"
}

# Mixer readings: each output settles from 0 to its level, then holds it with
# a 2 f_LO ripple; the input is a 0.2 V sine at f_LO
proc mixer_table {path levels amplitude} {
    global pi
    lassign $levels vx vy
    set rows {}
    for {set i 0} {$i <= 20000} {incr i} {
        set t [expr {$i * 1e-9}]
        set settle [expr {1 - exp(-$t / 2e-6)}]
        set ripple [expr {0.01 * cos(4 * $pi * 1e6 * $t)}]
        lappend rows [list $t [expr {$vx * $settle + $ripple}] [expr {$vy * $settle - $ripple}] \
            [expr {$amplitude * sin(2 * $pi * 1e6 * $t)}]]
    }
    write_table $path {time vx vy vin} $rows
}

test "mixer_parameters finds conversion gains and offsets" {
    set idle [mixer_table [file join $model_folder idle.txt] {0.001 -0.002} 0]
    set signal [mixer_table [file join $model_folder signal.txt] {0.075 -0.071} 0.2]
    set result [model::mixer_parameters $idle $signal 1e-6 5]
    near [dict get $result offset_x_v] 0.001 1e-5 "V_X offset"
    near [dict get $result offset_y_v] -0.002 1e-5 "V_Y offset"
    near [dict get $result gain_i] 0.37 0.001 "I gain"
    near [dict get $result gain_q] -0.345 0.001 "Q gain"
}

test "mixer_parameters rejects an input out of phase with the LO" {
    set idle [mixer_table [file join $model_folder idle.txt] {0.001 -0.002} 0]
    set signal [mixer_table [file join $model_folder signal.txt] {0.075 -0.071} -0.2]
    fails {model::mixer_parameters $idle $signal 1e-6 5} "*not a sine in phase*"
}

# Decks and runs

test "deck inlines includes, drops the netlist's cells and sets a parameter" {
    set folder [file join $model_folder deck]
    file mkdir [file join $folder sub]
    set channel [open [file join $folder top.sp] w]
    puts $channel "* title\n.param level=1 other=2\n.include sub/part.sp\n.end"
    close $channel
    set channel [open [file join $folder sub part.sp] w]
    puts $channel ".subckt leaf a b\nR1 a b 1k\n.ends leaf\n.subckt upper a b\nX1 a b leaf\n.ends upper"
    close $channel
    set netlist [file join $folder cells.spice]
    set channel [open $netlist w]
    puts $channel "* cells\n.subckt LEAF a b\nR1 a b 2k\n.ends LEAF"
    close $channel

    set text [model::deck [file join $folder top.sp] header.spice $netlist {level 3}]
    set lines [split $text \n]
    same [lindex $lines 0] "* title" "title line"
    same [lindex $lines 1] ".include header.spice" "header"
    same [lindex $lines 2] ".include $netlist" "netlist"
    if {[string match "*R1 a b 1k*" $text]} {
        error "the deck keeps its own copy of leaf"
    }
    if {![string match "*.subckt upper a b*" $text]} {
        error "the deck lost the level above the leaf"
    }
    if {![string match "*.param level=3 other=2*" $text]} {
        error "the parameter was not set"
    }
    fails {model::deck [file join $folder top.sp] header.spice $netlist {missing 3}} "*no .param missing*"
    fails {model::deck [file join $folder none.sp] header.spice $netlist} "*no deck*"
}

test "ngspice runs a deck and fails on an error in its log" {
    set folder [file join $model_folder divider]
    set log [model::ngspice $folder "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = \$&vb\"\n.endc\n.end"]
    near [measure::printed_value $log vb] 0.75 1e-6 "divider"
    fails {model::ngspice $folder "* broken\nV1 a 0 1\nR1 a b 1k\n.control\nop\necho \"Error: out of window\"\n.endc\n.end"} "*shows an error*"
    fails {measure::printed_value $log va} "no va is printed"
    fails {measure::printed_value "vb = 1\nvb = 2" vb} "vb is printed more than once"
}

test "write_parameters needs every parameter" {
    fails {model::write_parameters [file join $model_folder short.params] {zt_ohm 1} "short"} "*no value for pole_hz*"
}

# Sweep points against transistor runs

proc compare_run {args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root model compare.tcl] {*}$args 2>@1} output]
    list $code $output
}

proc compare_case {folder} {
    write_text [file join $folder sweep.txt] {
        "state   frequency_hz ymag_us phase_deg reference_ymag_us reference_phase_deg"
        "before  10000        53.5    57.5      53.2              57.86"
        "after   10000        30.3    72.6      29.97             72.56"
        "before  100000       98.8    8.9       98.76             9.04"
    }
    write_text [file join $folder r10k.log] {
        "ymag_before_us = 50" "phase_before_deg = 58" "ymag_after_us = 30.6" "phase_after_deg = 72.4"
    }
    return $folder
}

test "compare gives signed differences in both directions" {
    set folder [compare_case [file join $model_folder compare]]
    lassign [compare_run [file join $folder sweep.txt] 10e3 [file join $folder r10k.log]] code output
    same $code 0 "exit status"
    near [measure::printed_value $output ymag_diff_before_10k_pct] 7.0 1e-9 "|Y| difference before"
    near [measure::printed_value $output phase_diff_before_10k_deg] -0.5 1e-9 "phase difference before"
    near [measure::printed_value $output ymag_diff_after_10k_pct] [expr {100 * (30.3 / 30.6 - 1)}] 1e-3 "|Y| difference after"
    near [measure::printed_value $output phase_diff_after_10k_deg] 0.2 1e-9 "phase difference after"
}

test "compare fails on a missing point, log value or file" {
    set folder [compare_case [file join $model_folder compare]]
    set sweep [file join $folder sweep.txt]
    set log [file join $folder r10k.log]
    foreach {arguments pattern} [list \
        [list $sweep 20e3 $log] "*no before point at 20000 Hz*" \
        [list $sweep 10e3 [file join $folder none.log]] "*no such file*" \
        [list $sweep 10e3] "*usage*" \
        [list [file join $folder none.txt] 10e3 $log] "*no such file*" \
    ] {
        lassign [compare_run {*}$arguments] code output
        if {$code == 0 || ![string match $pattern $output]} {
            error "compare $arguments gave $code: $output"
        }
    }
    write_text $log {"ymag_before_us = 50" "phase_before_deg = 5x8"}
    lassign [compare_run $sweep 10e3 $log] code output
    if {$code == 0 || ![string match "*not a number*" $output]} {
        error "a garbled log gave $code: $output"
    }
}

test "model bench stops outside signoff and on a bad argument" {
    foreach arguments {{} {--no-channel} {--fast}} {
        set saved [array get env SIGNOFF_*]
        foreach name [array names env SIGNOFF_*] {
            unset env($name)
        }
        set code [catch {exec [info nameofexecutable] [file join $root model bench.tcl] {*}$arguments 2>@1} output]
        array set env $saved
        if {!$code} {
            error "bench.tcl $arguments exited 0: $output"
        }
        if {$arguments eq "--fast"} {
            if {![string match "*usage: bench.tcl*" $output]} {
                error "bench.tcl --fast said: $output"
            }
        } elseif {![string match "*SIGNOFF_DIR is not set*" $output]} {
            error "bench.tcl $arguments said: $output"
        }
    }
}

# Sweep at 1 MHz on the noisy ideal parameters

proc sweep_case {folder} {
    global cases
    write_text [file join $folder run noise tia_noise.txt] {"frequency inoise" "1e3 3e-12" "1e5 3e-12" "1e7 3e-12"}
    file copy -force [file join $cases model_params_noisy.txt] [file join $folder run leaquad_model.params]
    write_text [file join $folder range.log] {"range_1db_ua = 7.3"}
    return $folder
}

proc sweep_run {folder args} {
    global root
    set code [catch {exec [info nameofexecutable] [file join $root model sweep.tcl] \
        [file join $folder run] [file join $folder range.log] [file join $folder out] {*}$args 2>@1} output]
    list $code $output
}

test "sweep reads both Randles states, their phase shift and the dynamic range" {
    set folder [sweep_case [file join $model_folder sweep]]
    lassign [sweep_run $folder 1e6 16] code output
    same $code 0 "exit status: $output"
    set rows [measure::read_rows [file join $folder out sweep.txt]]
    foreach row [lrange $rows 1 end] {
        lassign [lindex $row 1] state f ymag phase
        set z [measure::impedance_randles 10e3 [expr {$state eq "before" ? 1000e-12 : 500e-12}] \
            [expr {$state eq "before" ? 10e9 : 15e9}] $f]
        lassign [expected_admittance $z] expected_ymag expected_phase
        # every reading has noise of its own, about 0.045 deg and 0.07 % of sigma
        # after calibration at 1 MHz, so the bounds are three sigma
        near $ymag $expected_ymag [expr {0.002 * $expected_ymag}] "|Y| $state"
        near $phase $expected_phase 0.15 "phase $state"
        dict set phases $state $phase
    }
    set rows [measure::read_rows [file join $folder out summary.txt]]
    lassign [lindex $rows end 1] f shift reference_shift gain noise_na range_db
    near $shift [expr {[dict get $phases after] - [dict get $phases before]}] 1e-3 "phase shift"
    near $reference_shift 0.9114 1e-3 "ideal phase shift"
    # sigma of V_X over 5 us, referred through G = 0.37 Zt (10051 / 10000)
    set noise [expr {0.37 * $pi / 2 * 68000 * 3e-12 / sqrt(2 * 5e-6) / (0.37 * 68000 * 1.0051)}]
    near $noise_na [expr {$noise * 1e9}] [expr {0.3 * $noise * 1e9}] "noise of one reading"
    near $range_db [expr {20 * log10(7.3e-6 / $noise)}] 2.5 "dynamic range"
    set rows [measure::read_rows [file join $folder out loads.txt]]
    lassign [lindex $rows 1 1] load ymag_err phase_err
    near $load 4700 1e-9 "first load"
    set expected [expr {100.0 * ((10e3 + 51.0) / 10e3 * 4700 / 4751.0 - 1.0)}]
    near $ymag_err $expected 0.05 "|Y| error of 4.7 kOhm"
}

test "sweep fails on a missing parameter file, range log or seed count" {
    set folder [sweep_case [file join $model_folder sweep_bad]]
    file delete [file join $folder range.log]
    lassign [sweep_run $folder 1e6 4] code output
    if {!$code || ![string match "*no such file*range.log*" $output]} {
        error "a missing range log gave $code: $output"
    }
    set folder [sweep_case [file join $model_folder sweep_bad]]
    file delete [file join $folder run leaquad_model.params]
    lassign [sweep_run $folder 1e6 4] code output
    if {!$code || ![string match "*no such file*leaquad_model.params*" $output]} {
        error "a missing parameter file gave $code: $output"
    }
    set folder [sweep_case [file join $model_folder sweep_bad]]
    lassign [sweep_run $folder 1e6 1] code output
    if {!$code || ![string match "*at least 2 seeds*" $output]} {
        error "one seed gave $code: $output"
    }
}

test "model takes the low range's TIA with +range=1" {
    # ideal parameters: 6.8 kOhm at 80 MHz in the low range against 68 kOhm at 20 MHz
    set path [file join $cases model_params_ideal.txt]
    set high [model::ymag $model_folder range_high 0.03 10e3 [model::reading $model_vvp $path +excitation=0] \
        [model::reading $model_vvp $path] [model::reading $model_vvp $path +c_parallel=22e-12]]
    set low [model::ymag $model_folder range_low 0.03 10e3 [model::reading $model_vvp $path +excitation=0 +range=1] \
        [model::reading $model_vvp $path +range=1] [model::reading $model_vvp $path +c_parallel=22e-12 +range=1]]
    set expected [expr {0.37 * 6.8e3 / hypot(1.0, 1e6 / 80e6) * 10e3 / 10051.0}]
    near [dict get $low gain_v_per_a] $expected [expr {1e-4 * $expected}] "G in the low range"
    near [expr {[dict get $high gain_v_per_a] / [dict get $low gain_v_per_a]}] \
        [expr {10.0 * hypot(1.0, 1e6 / 80e6) / hypot(1.0, 1e6 / 20e6)}] 1e-3 "high over low range G"
    near [dict get $low ymag_us] [dict get $high ymag_us] [expr {1e-3 * [dict get $high ymag_us]}] "|Y| in both ranges"
    same [model::reading $model_vvp $path +range=0] [model::reading $model_vvp $path] "+range=0 is the default"
    fails {model::reading $model_vvp $path +range=2} "*range must be 0 or 1, not 2*"
}
