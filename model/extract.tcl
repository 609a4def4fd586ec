# Block benches for the model: decks, ngspice runs and parameter extraction

source [file join [file dirname [file normalize [info script]]] .. lib measure.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable pi [expr {acos(-1.0)}]
    variable names {zt_ohm pole_hz zin_ohm zin_h inoise_a gain_i gain_q offset_x_v offset_y_v tau_s
        zt_low_ohm pole_low_hz zin_low_ohm zin_low_h inoise_low_a}
}

# Deck text with every .include inlined, leaving out the subcircuits that
# signoff's netlist already holds (the leaf cells, extracted or schematic)
proc model::flatten {path cells} {
    if {![file isfile $path]} {
        error "no deck $path"
    }
    set text [measure::read_text $path]

    set lines {}
    set skipping ""
    foreach line [split $text \n] {
        if {$skipping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set skipping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]
                && [lsearch -exact -nocase $cells $name] >= 0} {
            set skipping $name
            continue
        }
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> included]} {
            set included [file join [file dirname $path] $included]
            lappend lines "* $line" [flatten $included $cells]
            continue
        }
        lappend lines $line
    }
    if {$skipping ne ""} {
        error "$path: subcircuit $skipping has no .ends"
    }
    join $lines \n
}

proc model::cells_of {netlist} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist"
    }
    set text [measure::read_text $netlist]
    set cells {}
    foreach {match name} [regexp -all -inline -line -nocase {^\s*\.subckt\s+(\S+)} $text] {
        lappend cells $name
    }
    if {[llength $cells] == 0} {
        error "$netlist defines no subcircuit"
    }
    return $cells
}

# A bench deck under benches/ made ready to run with signoff's models and cells
proc model::deck {template header netlist {params {}}} {
    variable root
    set text [flatten [file join $root $template] [cells_of $netlist]]
    # signoff puts the project's root in place of $ROOT, and so do we
    set text [string map [list {$ROOT} $root] $text]
    foreach {name value} $params {
        set pattern "(?n)^(\\s*\\.param\\M.*\\m$name\\s*=\\s*)\\S+"
        if {![regsub $pattern $text "\\1$value" text]} {
            error "$template has no .param $name"
        }
    }
    set lines [split $text \n]
    join [linsert $lines 1 ".include $header" ".include $netlist"] \n
}

# Runs a deck in its own folder and returns the log. ngspice stops with a
# zero status after many errors, so the log is read as well.
proc model::ngspice {folder text} {
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel $text
    close $channel
    set log [file join $folder run.log]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder >& $log}]
    set output [measure::read_text $log]
    if {$status} {
        error "ngspice failed in $folder"
    }
    foreach {pattern what} {
        {(?n)^\s*Error\M} "an error"
        {(?in)transient op} "a transient operating point"
        {(?in)simulation\(s\) aborted} "an aborted simulation"
        {(?in)^\s*Warning: .*not found} "a missing node or model"
    } {
        if {[regexp $pattern $output]} {
            error "ngspice log in $folder shows $what"
        }
    }
    return $output
}

# Linear interpolation in log frequency
proc model::at_frequency {frequencies values f} {
    measure::require_increasing "frequency" $frequencies
    if {$f < [lindex $frequencies 0] || $f > [lindex $frequencies end]} {
        error "$f Hz is outside the table's [lindex $frequencies 0] to [lindex $frequencies end] Hz"
    }
    set logs {}
    foreach frequency $frequencies {
        lappend logs [expr {log($frequency)}]
    }
    measure::value_at $logs $values [expr {log($f)}]
}

# {re im} of a complex column at f, each part interpolated in log frequency
proc model::complex_at {frequencies pairs f} {
    set reals {}
    set imaginaries {}
    foreach pair $pairs {
        lappend reals [lindex $pair 0]
        lappend imaginaries [lindex $pair 1]
    }
    list [at_frequency $frequencies $reals $f] [at_frequency $frequencies $imaginaries $f]
}

# First frequency where the magnitude falls to 1/sqrt(2) of its first point
proc model::corner_frequency {frequencies magnitudes} {
    set target [expr {[lindex $magnitudes 0] / sqrt(2.0)}]
    for {set i 1} {$i < [llength $magnitudes]} {incr i} {
        set high [lindex $magnitudes $i-1]
        set low [lindex $magnitudes $i]
        if {$high >= $target && $low < $target} {
            set fa [expr {log([lindex $frequencies $i-1])}]
            set fb [expr {log([lindex $frequencies $i])}]
            return [expr {exp($fa + ($fb - $fa) * ($high - $target) / ($high - $low))}]
        }
    }
    error "the magnitude never falls 3 dB below its first point"
}

proc model::magnitudes {pairs} {
    set result {}
    foreach pair $pairs {
        lappend result [measure::cabs $pair]
    }
    return $result
}

# One pole at the table's -3 dB frequency, scaled so that its magnitude at
# f_LO is the table's (sign kept), and R + jwL of the input impedance at f_LO.
# |zt| falls about 2.7 % from 10 kHz to 1 MHz, mostly below 100 kHz where the
# reference filter acts, which a 20 MHz pole alone does not give. Taking the
# low-frequency point would put the model's G that much high.
proc model::tia_parameters {table f_lo} {
    variable pi
    set frequencies [dict get $table frequency]
    set zt [measure::complex_column $table zt]
    set zin [measure::complex_column $table zin]
    measure::require_increasing "frequency" $frequencies

    lassign [lindex $zt 0] zt_re zt_im
    if {abs($zt_im) > 0.05 * abs($zt_re)} {
        error "the transimpedance at [lindex $frequencies 0] Hz is not real (phase [measure::carg_deg [lindex $zt 0]] deg)"
    }
    set pole [corner_frequency $frequencies [magnitudes $zt]]

    lassign [complex_at $frequencies $zt $f_lo] at_re at_im
    set sign [expr {$at_re < 0 ? -1.0 : 1.0}]
    set lag [measure::carg_deg [list [expr {$sign * $at_re}] [expr {$sign * $at_im}]]]
    if {abs($lag) > 45.0} {
        error "the transimpedance at $f_lo Hz is not near real (phase [measure::carg_deg [list $at_re $at_im]] deg)"
    }
    set zt_ohm [expr {$sign * hypot($at_re, $at_im) * hypot(1.0, $f_lo / $pole)}]

    lassign [complex_at $frequencies $zin $f_lo] resistance reactance
    if {$resistance < 0} {
        error "the input resistance at $f_lo Hz is negative"
    }
    if {$reactance < 0} {
        error "the input impedance at $f_lo Hz is capacitive, and the model has R + jwL only"
    }
    set inductance [expr {$reactance / (2.0 * $pi * $f_lo)}]
    dict create zt_ohm $zt_ohm pole_hz $pole zin_ohm $resistance zin_h $inductance
}

# Noise density at f, interpolated in log-log
proc model::noise_at {table f} {
    set frequencies [dict get $table frequency]
    set logs {}
    foreach value [dict get $table inoise] {
        measure::require_positive "noise density" $value
        lappend logs [expr {log($value)}]
    }
    expr {exp([at_frequency $frequencies $logs $f])}
}

# Output time constant from the mixer's low-pass with the LO held
proc model::output_tau {table} {
    variable pi
    set gain [measure::complex_column $table gain]
    set f_corner [corner_frequency [dict get $table frequency] [magnitudes $gain]]
    expr {1.0 / (2.0 * $pi * $f_corner)}
}

# Conversion gains and offsets from an idle and a signal reading: the
# outputs averaged over the last whole LO cycles, per volt of input sine
proc model::mixer_parameters {idle signal period cycles} {
    set result [dict create]
    set time [dict get $signal time]
    set start [expr {[lindex $time end] - $cycles * $period}]
    lassign [measure::tone $time [dict get $signal vin] [expr {1.0 / $period}] $start $cycles] amplitude phase
    if {$amplitude <= 0 || abs($phase) > 1.0} {
        error "the mixer input is not a sine in phase with the LO (amplitude $amplitude, phase $phase deg)"
    }
    foreach {output gain offset} {vx gain_i offset_x_v vy gain_q offset_y_v} {
        set level [measure::tail_average [dict get $idle time] [dict get $idle $output] $period $cycles]
        set value [measure::tail_average $time [dict get $signal $output] $period $cycles]
        dict set result $offset $level
        dict set result $gain [expr {($value - $level) / $amplitude}]
    }
    return $result
}

proc model::write_parameters {path parameters comment} {
    variable names
    set channel [open $path w]
    puts $channel "# $comment"
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%-11s %.9g" $name [dict get $parameters $name]]
    }
    close $channel
}

# Noise seed of one reading, fixed by the run's seed and the reading's index,
# so that no two readings of a run share their noise
proc model::reading_seed {base index} {
    foreach {what value} [list "seed" $base "reading index" $index] {
        if {![string is entier -strict $value] || $value < 0} {
            error "$what must be a whole number of at least 0, got '$value'"
        }
    }
    if {$index >= 1000} {
        error "reading index $index is beyond the 1000 readings a seed covers"
    }
    expr {(1000 * $base + $index) % 2147483647 + 1}
}

# The run's seed: SIGNOFF_SEED where signoff gives one, otherwise the seed
# that the corner's header gives ngspice. A run without mismatch gives no
# SIGNOFF_SEED and writes ".option seed=1" in its header.
proc model::run_seed {environment header} {
    if {[dict exists $environment SIGNOFF_SEED] && [dict get $environment SIGNOFF_SEED] ne ""} {
        set seed [dict get $environment SIGNOFF_SEED]
    } else {
        set seeds [regexp -all -inline -nocase -line {^\s*\.options?\s.*\mseed\s*=\s*(\S+)} [measure::read_text $header]]
        if {[llength $seeds] != 2} {
            error "SIGNOFF_SEED is not set and $header gives no single seed"
        }
        set seed [lindex $seeds 1]
    }
    if {![string is entier -strict $seed] || $seed < 0} {
        error "the run's seed is not a whole number: '$seed'"
    }
    return $seed
}

# One reading of the model: V_X and V_Y averaged over whole LO cycles
proc model::reading {vvp params args} {
    set status [catch {exec vvp -n $vvp +params=$params {*}$args 2>@1} output]
    if {$status} {
        error "the model failed: $output"
    }
    set pair {}
    foreach name {vx vy} {
        lappend pair [measure::printed_value $output $name]
    }
    return $pair
}

# |Y| and phase through scripts/ymag.tcl from three readings
proc model::ymag {folder name excitation_v calibration_ohm offset calibration load} {
    variable root
    set path [file join $folder $name.txt]
    set channel [open $path w]
    puts $channel "excitation_v $excitation_v"
    puts $channel "calibration_ohm $calibration_ohm"
    foreach {key pair} [list offset $offset calibration $calibration load $load] {
        puts $channel [format "%-11s %.12g %.12g" $key {*}$pair]
    }
    close $channel
    set output [exec [info nameofexecutable] [file join $root scripts ymag.tcl] $path 2>@1]
    dict create ymag_us [measure::printed_value $output ymag_us] phase_deg [measure::printed_value $output phase_deg] \
        gain_v_per_a [measure::printed_value $output gain_v_per_a]
}

proc model::compile {folder} {
    variable root
    set sources {}
    foreach name {leaquad_params leaquad_model electrode reading_tb} {
        lappend sources [file join $root model $name.sv]
    }
    set vvp [file join $folder leaquad_model.vvp]
    if {[catch {exec iverilog -g2012 -o $vvp {*}$sources 2>@1} output]} {
        error "the model does not compile: $output"
    }
    return $vvp
}
