# Measurements on ngspice wrdata output for the Leaquad benches

package require Tcl 8.6

namespace eval measure {
    namespace export read_table complex_column cycle_averages tail_average tone settle_cycles \
        settle_cycles_to select_change admittance conversion_gain two_resistor_admittance \
        impedance_series_rc impedance_randles admittance_of worst worst_abs loop_gain_tian \
        phase_margin compression_db compression_point mean_sigma

    variable pi [expr {acos(-1.0)}]
}

# Checks

# Tcl takes NaN and Inf as doubles, and ngspice writes them after a failed run
proc measure::is_number {x} {
    if {![string is double -strict $x] || [catch {expr {double($x)}} value]} {
        return 0
    }
    expr {abs($value) <= 1.7976931348623157e308}
}

# Text to a double. Only decimal forms are taken, because Tcl reads 010 as octal.
proc measure::parse_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        error "'$text' is not a number"
    }
    set value [scan $text %g]
    if {![is_number $value]} {
        error "'$text' is not a finite number"
    }
    return $value
}

proc measure::require_number {what x} {
    if {![is_number $x]} {
        error "$what is not a number: '$x'"
    }
}

proc measure::require_numbers {what values} {
    foreach x $values {
        require_number $what $x
    }
}

proc measure::require_positive {what x} {
    require_number $what $x
    if {$x <= 0} {
        error "$what must be positive, got $x"
    }
}

proc measure::require_pair {what pair} {
    if {[llength $pair] != 2} {
        error "$what must be a pair of numbers, got '$pair'"
    }
    require_numbers $what $pair
}

proc measure::require_increasing {what values} {
    set previous {}
    foreach x $values {
        if {$previous ne {} && $x <= $previous} {
            error "$what is not increasing at $x"
        }
        set previous $x
    }
}

# Complex arithmetic on {re im} pairs

proc measure::csub {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by a complex zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

proc measure::cabs {a} {
    lassign $a re im
    expr {hypot($re, $im)}
}

proc measure::carg_deg {a} {
    variable pi
    lassign $a re im
    expr {atan2($im, $re) * 180.0 / $pi}
}

proc measure::wrap_deg {angle} {
    set wrapped [expr {fmod($angle, 360.0)}]
    if {$wrapped > 180.0} {
        set wrapped [expr {$wrapped - 360.0}]
    } elseif {$wrapped <= -180.0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    return $wrapped
}

# wrdata tables

proc measure::read_text {path} {
    if {![file isfile $path]} {
        error "no such file: $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# The number printed once in text as "name = number", as decks and scripts print figures
proc measure::printed_value {text name} {
    set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no $name is printed"
    }
    if {[llength $values] > 2} {
        error "$name is printed more than once"
    }
    parse_number [lindex $values 1]
}

# The non-blank lines of a file, each as {line_number fields}
proc measure::read_rows {path} {
    set rows {}
    set line_number 0
    foreach line [split [read_text $path] \n] {
        incr line_number
        if {[string trim $line] ne ""} {
            lappend rows [list $line_number [regexp -all -inline {\S+} $line]]
        }
    }
    if {[llength $rows] == 0} {
        error "$path is empty"
    }
    return $rows
}

proc measure::read_table {path} {
    set rows [read_rows $path]

    lassign [lindex $rows 0] header_line names
    if {[is_number [lindex $names 0]]} {
        error "$path has no header line (set wr_vecnames before wrdata)"
    }

    # wrdata writes a complex vector as two columns under the same name, real part first
    set keys {}
    set count [llength $names]
    for {set i 0} {$i < $count} {incr i} {
        set name [lindex $names $i]
        if {$i + 1 < $count && [lindex $names [expr {$i + 1}]] eq $name} {
            lappend keys "real($name)" "imag($name)"
            incr i
        } else {
            lappend keys $name
        }
    }
    set seen [dict create]
    foreach key $keys {
        if {[dict exists $seen $key]} {
            error "$path repeats column $key (set wr_singlescale before wrdata)"
        }
        dict set seen $key 1
    }

    set columns [dict create]
    foreach key $keys {
        dict set columns $key {}
    }
    foreach row [lrange $rows 1 end] {
        lassign $row line_number fields
        if {[llength $fields] != $count} {
            error "$path line $line_number has [llength $fields] fields, the header has $count"
        }
        foreach key $keys field $fields {
            if {[catch {parse_number $field} value]} {
                error "$path line $line_number: $value"
            }
            dict lappend columns $key $value
        }
    }
    if {[llength $rows] < 3} {
        error "$path has fewer than two rows of data"
    }
    return $columns
}

proc measure::complex_column {table name} {
    if {![dict exists $table "real($name)"]} {
        error "no complex column $name"
    }
    set values {}
    foreach re [dict get $table "real($name)"] im [dict get $table "imag($name)"] {
        lappend values [list $re $im]
    }
    return $values
}

# Integration over sampled waveforms

proc measure::check_waveform {t v} {
    if {[llength $t] != [llength $v]} {
        error "time has [llength $t] points, the signal [llength $v]"
    }
    if {[llength $t] < 2} {
        error "a waveform needs at least two points"
    }
    require_numbers "time" $t
    require_numbers "signal" $v
    require_increasing "time" $t
}

# Running trapezoidal integral at every sample
proc measure::running_integral {t v} {
    set total 0.0
    set integral [list $total]
    set t0 [lindex $t 0]
    set v0 [lindex $v 0]
    foreach t1 [lrange $t 1 end] v1 [lrange $v 1 end] {
        set total [expr {$total + 0.5 * ($t1 - $t0) * ($v0 + $v1)}]
        lappend integral $total
        set t0 $t1
        set v0 $v1
    }
    return $integral
}

# Index of the sample at or before time x
proc measure::sample_before {t x} {
    set i [lsearch -sorted -real -bisect $t $x]
    if {$i < 0} {
        error "time $x is before the record"
    }
    return $i
}

# Linear interpolation of v at time x inside the record
proc measure::value_at {t v x} {
    set i [sample_before $t $x]
    if {$i == [llength $t] - 1} {
        return [lindex $v end]
    }
    set ta [lindex $t $i]
    set tb [lindex $t $i+1]
    set va [lindex $v $i]
    set vb [lindex $v $i+1]
    expr {$va + ($vb - $va) * ($x - $ta) / ($tb - $ta)}
}

# Integral from the first sample to x, with v linear between samples
proc measure::integral_at {t v integral x} {
    set i [sample_before $t $x]
    if {$i == [llength $t] - 1} {
        return [lindex $integral end]
    }
    set ta [lindex $t $i]
    set va [lindex $v $i]
    expr {[lindex $integral $i] + 0.5 * ($x - $ta) * ($va + [value_at $t $v $x])}
}

# Number of whole cycles of the period that fit between start and the record end
proc measure::whole_cycles {t period start} {
    set first [lindex $t 0]
    set last [lindex $t end]
    # Allow 1e-9 of a period for rounding, so that a record ending on a cycle edge keeps that cycle
    set slack [expr {1e-9 * $period}]
    if {$start < $first - $slack} {
        error "start $start is before the record, which begins at $first"
    }
    set count [expr {int(floor(($last - $start + $slack) / $period))}]
    if {$count < 1} {
        error "no whole cycle of $period between $start and $last"
    }
    return $count
}

# Clamp a cycle edge that lies within the rounding slack outside the record
proc measure::clamp_time {t x} {
    set first [lindex $t 0]
    set last [lindex $t end]
    expr {$x < $first ? $first : ($x > $last ? $last : $x)}
}

proc measure::cycle_averages {t v period {start {}}} {
    check_waveform $t $v
    require_positive "period" $period
    if {$start eq ""} {
        set start [lindex $t 0]
    }
    require_number "start" $start
    set count [whole_cycles $t $period $start]

    set integral [running_integral $t $v]
    set averages {}
    set a [clamp_time $t $start]
    set left [integral_at $t $v $integral $a]
    for {set k 1} {$k <= $count} {incr k} {
        set b [clamp_time $t [expr {$start + $k * $period}]]
        set right [integral_at $t $v $integral $b]
        lappend averages [expr {($right - $left) / $period}]
        set left $right
    }
    return $averages
}

# Mean of the last few whole-cycle averages, as the reader's ADC takes a reading
proc measure::tail_average {t v period count {start {}}} {
    if {![string is integer -strict $count] || $count < 1} {
        error "count must be a whole number of at least 1, got '$count'"
    }
    set averages [cycle_averages $t $v $period $start]
    if {[llength $averages] < $count} {
        error "the record holds [llength $averages] whole cycles, fewer than $count"
    }
    set sum 0.0
    foreach average [lrange $averages end-[expr {$count - 1}] end] {
        set sum [expr {$sum + $average}]
    }
    expr {$sum / $count}
}

proc measure::tone {t v freq start cycles} {
    variable pi
    check_waveform $t $v
    require_positive "frequency" $freq
    require_number "start" $start
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "cycles must be a whole number of at least 1, got '$cycles'"
    }
    set period [expr {1.0 / $freq}]
    if {[whole_cycles $t $period $start] < $cycles} {
        error "the record holds fewer than $cycles cycles after $start"
    }

    # In-phase and quadrature products, integrated over the window
    set w [expr {2.0 * $pi * $freq}]
    set sine {}
    set cosine {}
    foreach time $t value $v {
        lappend sine [expr {$value * sin($w * $time)}]
        lappend cosine [expr {$value * cos($w * $time)}]
    }
    set a [clamp_time $t $start]
    set b [clamp_time $t [expr {$start + $cycles * $period}]]
    set span [expr {$cycles * $period}]
    set sine_integral [running_integral $t $sine]
    set cosine_integral [running_integral $t $cosine]
    set in_phase [expr {2.0 / $span * ([integral_at $t $sine $sine_integral $b] \
        - [integral_at $t $sine $sine_integral $a])}]
    set quadrature [expr {2.0 / $span * ([integral_at $t $cosine $cosine_integral $b] \
        - [integral_at $t $cosine $cosine_integral $a])}]

    # A sin(wt + p) = A cos(p) sin(wt) + A sin(p) cos(wt)
    list [expr {hypot($in_phase, $quadrature)}] [expr {atan2($quadrature, $in_phase) * 180.0 / $pi}]
}

# Settling on whole-cycle averages

# Averages up to and including the last one outside the band of TOLERANCE
# times |final| around the final value, so 0 when every one is inside
proc measure::cycles_outside {xs ys x_final y_final tolerance} {
    set band [expr {$tolerance * hypot($x_final, $y_final)}]
    if {$band == 0} {
        error "the final value is zero, so there is no band to settle into"
    }
    for {set k [expr {[llength $xs] - 1}]} {$k >= 0} {incr k -1} {
        if {abs([lindex $xs $k] - $x_final) > $band || abs([lindex $ys $k] - $y_final) > $band} {
            return [expr {$k + 1}]
        }
    }
    return 0
}

proc measure::settle_cycles {xs ys {tolerance 0.005} {final_count 5}} {
    if {[llength $xs] != [llength $ys]} {
        error "X has [llength $xs] averages, Y has [llength $ys]"
    }
    require_numbers "X average" $xs
    require_numbers "Y average" $ys
    require_positive "tolerance" $tolerance
    if {![string is integer -strict $final_count] || $final_count < 1} {
        error "final_count must be a whole number of at least 1, got '$final_count'"
    }
    set count [llength $xs]
    if {$count <= $final_count} {
        error "$count averages do not reach past a final window of $final_count"
    }

    set x_final 0.0
    set y_final 0.0
    foreach x [lrange $xs end-[expr {$final_count - 1}] end] y [lrange $ys end-[expr {$final_count - 1}] end] {
        set x_final [expr {$x_final + $x / $final_count}]
        set y_final [expr {$y_final + $y / $final_count}]
    }
    set settled [cycles_outside $xs $ys $x_final $y_final $tolerance]
    if {$settled >= $count - $final_count} {
        error "not settled before the final $final_count cycles, the record is too short"
    }
    return [expr {$settled + 1}]
}

# Settling against a final value read apart, such as a steady reading of the
# same load: counted as settle_cycles counts, and the record must end inside
# the band, because nothing after it shows where the outputs go.
proc measure::settle_cycles_to {xs ys final {tolerance 0.005}} {
    if {[llength $xs] != [llength $ys]} {
        error "X has [llength $xs] averages, Y has [llength $ys]"
    }
    require_numbers "X average" $xs
    require_numbers "Y average" $ys
    require_pair "final value" $final
    require_positive "tolerance" $tolerance
    set count [llength $xs]
    if {$count == 0} {
        error "no averages to settle"
    }
    lassign $final x_final y_final
    set settled [cycles_outside $xs $ys $x_final $y_final $tolerance]
    if {$settled == $count} {
        error "still outside the band in the last of $count cycles, not settled"
    }
    return [expr {$settled + 1}]
}

# Select lines

# Times at which v crosses level, each as {time +1} rising or {time -1} falling,
# interpolated between samples
proc measure::crossings {t v level} {
    check_waveform $t $v
    require_number "level" $level
    set result {}
    set above [expr {[lindex $v 0] > $level}]
    for {set i 1} {$i < [llength $t]} {incr i} {
        set now [expr {[lindex $v $i] > $level}]
        if {$now != $above} {
            set ta [lindex $t $i-1]
            set va [lindex $v $i-1]
            set tb [lindex $t $i]
            set vb [lindex $v $i]
            lappend result [list [expr {$ta + ($level - $va) * ($tb - $ta) / ($vb - $va)}] \
                [expr {$now ? 1 : -1}]]
            set above $now
        }
    }
    return $result
}

# A change of electrode from the two select lines: the instant the old line
# falls and the instant the new one rises, each at half its own swing. The old
# line must fall exactly once and never rise after it, and the new one must
# rise exactly once and never fall; a line that swings less than min_swing
# never switched.
proc measure::select_change {t old new {min_swing 1.0}} {
    set edges {}
    foreach name {old new} v [list $old $new] {
        check_waveform $t $v
        set low [tcl::mathfunc::min {*}$v]
        set high [tcl::mathfunc::max {*}$v]
        if {$high - $low < $min_swing} {
            error "the $name select line never switches (it spans [format %.3g [expr {$high - $low}]] V)"
        }
        dict set edges $name [crossings $t $v [expr {0.5 * ($low + $high)}]]
    }

    set falls {}
    set last_fall {}
    foreach edge [dict get $edges old] {
        lassign $edge time direction
        if {$direction < 0} {
            lappend falls $time
            set last_fall $time
        } elseif {$last_fall ne ""} {
            error "the old switch closes again at $time s after opening"
        }
    }
    if {[llength $falls] != 1} {
        error "the old select line falls [llength $falls] times, expected once"
    }

    set rises {}
    foreach edge [dict get $edges new] {
        lassign $edge time direction
        if {$direction < 0} {
            error "the new switch opens at $time s"
        }
        lappend rises $time
    }
    if {[llength $rises] != 1} {
        error "the new select line rises [llength $rises] times, expected once"
    }
    list [lindex $falls 0] [lindex $rises 0]
}

# Calibrated admittance

proc measure::admittance {offset calibration load calibration_ohm} {
    require_pair "offset" $offset
    require_pair "calibration" $calibration
    require_pair "load" $load
    require_positive "calibration resistance" $calibration_ohm

    set reference [csub $calibration $offset]
    set signal [csub $load $offset]
    if {[cabs $reference] == 0} {
        error "the calibration reading equals the offset"
    }
    set ymag [expr {[cabs $signal] / [cabs $reference] / $calibration_ohm}]
    set phase [wrap_deg [expr {[carg_deg $signal] - [carg_deg $reference]}]]
    dict create ymag $ymag phase_deg $phase
}

proc measure::conversion_gain {offset calibration excitation_v calibration_ohm} {
    require_pair "offset" $offset
    require_pair "calibration" $calibration
    require_positive "excitation" $excitation_v
    require_positive "calibration resistance" $calibration_ohm
    expr {[cabs [csub $calibration $offset]] * $calibration_ohm / $excitation_v}
}

# Two-resistor calibration. With the offset taken off, the reading V of a
# load Z follows 1/V = a Z + b, where 1/a is the gain and b/a the impedance in
# series with the load (source, switch, input impedance). Two known resistors
# give a and b, and the load's Z follows from its reading.
proc measure::two_resistor_admittance {offset first first_ohm second second_ohm load} {
    require_pair "offset" $offset
    require_pair "first calibration" $first
    require_pair "second calibration" $second
    require_pair "load" $load
    require_positive "first calibration resistance" $first_ohm
    require_positive "second calibration resistance" $second_ohm
    if {$first_ohm == $second_ohm} {
        error [format "the two calibration resistors are equal (%g Ohm)" $first_ohm]
    }

    set inverses {}
    foreach {what reading} [list "first calibration" $first "second calibration" $second load $load] {
        set signal [csub $reading $offset]
        if {[cabs $signal] == 0} {
            error "the $what reading equals the offset"
        }
        lappend inverses [cdiv {1.0 0.0} $signal]
    }
    lassign $inverses first_inverse second_inverse load_inverse
    set difference [csub $first_inverse $second_inverse]
    if {[cabs $difference] == 0} {
        error "the two calibration readings are equal"
    }

    set a [cdiv $difference [list [expr {double($first_ohm) - $second_ohm}] 0.0]]
    set b [csub $first_inverse [cmul $a [list $first_ohm 0.0]]]
    set impedance [cdiv [csub $load_inverse $b] $a]
    if {[cabs $impedance] == 0} {
        error "the load reads as zero impedance"
    }
    lassign [admittance_of $impedance] ymag phase
    dict create ymag $ymag phase_deg $phase impedance $impedance series [cdiv $b $a]
}

# Reference impedances

proc measure::impedance_series_rc {r c f} {
    variable pi
    require_positive "resistance" $r
    require_positive "capacitance" $c
    require_positive "frequency" $f
    list [expr {double($r)}] [expr {-1.0 / (2.0 * $pi * $f * $c)}]
}

proc measure::impedance_randles {rb cdl rct f} {
    variable pi
    require_positive "series resistance" $rb
    require_positive "double-layer capacitance" $cdl
    require_positive "charge-transfer resistance" $rct
    require_positive "frequency" $f
    set interface [cdiv {1.0 0.0} [list [expr {1.0 / $rct}] [expr {2.0 * $pi * $f * $cdl}]]]
    lassign $interface re im
    list [expr {$rb + $re}] $im
}

proc measure::admittance_of {z} {
    require_pair "impedance" $z
    if {[cabs $z] == 0} {
        error "zero impedance has no admittance"
    }
    list [expr {1.0 / [cabs $z]}] [wrap_deg [expr {-[carg_deg $z]}]]
}

# Mean and sample standard deviation (n - 1), the sigma that signoff prints over mismatch samples
proc measure::mean_sigma {values} {
    if {[llength $values] < 2} {
        error "a sigma needs at least two values, got [llength $values]"
    }
    require_numbers "value" $values
    set count [llength $values]
    set sum 0.0
    foreach x $values {
        set sum [expr {$sum + $x}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach x $values {
        set squares [expr {$squares + ($x - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# Worst cases

proc measure::worst {args} {
    if {[llength $args] == 0} {
        error "worst needs at least one value"
    }
    require_numbers "value" $args
    set result [lindex $args 0]
    foreach x $args {
        if {abs($x) > abs($result)} {
            set result $x
        }
    }
    return $result
}

proc measure::worst_abs {args} {
    expr {abs([worst {*}$args])}
}

# Loop gain by Tian's method
#
# The loop is broken between node A, where the signal comes back, and node B,
# which drives the rest of the loop:
#
#   Vtian B A dc 0 ac 1
#   Itian 0 A dc 0 ac 0
#
# Run 1 writes V(A) as the lines stand. Run 2 writes I(Vtian) after
# alter @vtian[acmag]=0 and alter @itian[acmag]=1. With the current injected at A,
# 1/(1+T) = 1 + V(A)@1 - I(Vtian)@2, which holds with both sides of the break loaded.
proc measure::loop_gain_tian {v_run1 i_run2} {
    if {[llength $v_run1] != [llength $i_run2]} {
        error "run 1 has [llength $v_run1] points, run 2 has [llength $i_run2]"
    }
    set gain {}
    foreach v $v_run1 i $i_run2 {
        require_pair "run 1 voltage" $v
        require_pair "run 2 current" $i
        lassign $v vr vi
        lassign $i ir ii
        set numerator [list [expr {$ir - $vr}] [expr {$ii - $vi}]]
        set denominator [list [expr {1.0 + $vr - $ir}] [expr {$vi - $ii}]]
        lappend gain [cdiv $numerator $denominator]
    }
    return $gain
}

proc measure::phase_margin {freqs gain} {
    if {[llength $freqs] != [llength $gain]} {
        error "[llength $freqs] frequencies for [llength $gain] gain points"
    }
    if {[llength $freqs] < 2} {
        error "a loop gain needs at least two points"
    }
    foreach f $freqs {
        require_positive "frequency" $f
    }
    require_increasing "frequency" $freqs

    # Phase continuous from the lowest frequency
    set magnitudes {}
    set phases {}
    set previous {}
    foreach point $gain {
        require_pair "loop gain" $point
        lappend magnitudes [cabs $point]
        set phase [carg_deg $point]
        if {$previous ne {}} {
            set phase [expr {$previous + [wrap_deg [expr {$phase - $previous}]]}]
        }
        lappend phases $phase
        set previous $phase
    }
    set start_phase [lindex $phases 0]
    if {abs($start_phase) > 90.0} {
        error "loop gain phase is $start_phase deg at [lindex $freqs 0] Hz, so the loop is positive feedback or the probe is reversed"
    }

    for {set i 0} {$i < [llength $freqs] - 1} {incr i} {
        set m0 [lindex $magnitudes $i]
        set m1 [lindex $magnitudes $i+1]
        if {$m0 >= 1.0 && $m1 < 1.0} {
            set x0 [expr {log10([lindex $freqs $i])}]
            set x1 [expr {log10([lindex $freqs $i+1])}]
            if {$m1 == 0} {
                set fraction 1.0
            } else {
                set fraction [expr {log10($m0) / (log10($m0) - log10($m1))}]
            }
            set crossover [expr {10.0 ** ($x0 + $fraction * ($x1 - $x0))}]
            set p0 [lindex $phases $i]
            set p1 [lindex $phases $i+1]
            set margin [expr {180.0 + $p0 + $fraction * ($p1 - $p0)}]
            return [list $margin $crossover]
        }
    }
    error "loop gain magnitude never falls through 1 between [lindex $freqs 0] and [lindex $freqs end] Hz"
}

# Compression

proc measure::compression_db {gain_small gain_big} {
    require_positive "small-signal gain" $gain_small
    require_positive "large-signal gain" $gain_big
    expr {20.0 * log10(double($gain_small) / $gain_big)}
}

# Amplitude at which the compression first reaches target_db, by linear
# interpolation between the two measured amplitudes that bracket it
proc measure::compression_point {amplitudes compressions {target_db 1.0}} {
    if {[llength $amplitudes] != [llength $compressions]} {
        error "[llength $amplitudes] amplitudes for [llength $compressions] compressions"
    }
    if {[llength $amplitudes] < 2} {
        error "a compression point needs at least two amplitudes"
    }
    foreach amplitude $amplitudes {
        require_positive "amplitude" $amplitude
    }
    require_numbers "compression" $compressions
    require_positive "target compression" $target_db

    set points {}
    foreach amplitude $amplitudes compression $compressions {
        lappend points [list $amplitude $compression]
    }
    set points [lsort -real -index 0 $points]
    for {set i 1} {$i < [llength $points]} {incr i} {
        if {[lindex $points $i 0] == [lindex $points $i-1 0]} {
            error "amplitude [lindex $points $i 0] is given twice"
        }
    }

    lassign [lindex $points 0] smallest first
    if {$first >= $target_db} {
        error [format "compression is already %.4g dB at the smallest amplitude %.4g" $first $smallest]
    }
    for {set i 0} {$i < [llength $points] - 1} {incr i} {
        lassign [lindex $points $i] a0 c0
        lassign [lindex $points $i+1] a1 c1
        if {$c0 < $target_db && $c1 >= $target_db} {
            return [expr {$a0 + ($target_db - $c0) / ($c1 - $c0) * ($a1 - $a0)}]
        }
    }
    lassign [lindex $points end] largest last
    error [format "compression never reaches %.4g dB up to the largest amplitude %.4g (%.4g dB there)" \
        $target_db $largest $last]
}

# Extremes over whole cycles

# {min max} of v over every whole cycle from start (default: the first sample),
# with the values at the cycle edges interpolated
proc measure::cycle_extremes {t v period {start {}}} {
    check_waveform $t $v
    require_positive "period" $period
    if {$start eq ""} {
        set start [lindex $t 0]
    }
    require_number "start" $start
    set count [whole_cycles $t $period $start]

    set extremes {}
    set n [llength $t]
    set i 0
    for {set k 1} {$k <= $count} {incr k} {
        set a [clamp_time $t [expr {$start + ($k - 1) * $period}]]
        set b [clamp_time $t [expr {$start + $k * $period}]]
        set low [value_at $t $v $a]
        set high $low
        set edge [value_at $t $v $b]
        set low [expr {min($low, $edge)}]
        set high [expr {max($high, $edge)}]
        while {$i < $n && [lindex $t $i] <= $a} {
            incr i
        }
        while {$i < $n && [lindex $t $i] < $b} {
            set x [lindex $v $i]
            set low [expr {min($low, $x)}]
            set high [expr {max($high, $x)}]
            incr i
        }
        lappend extremes [list $low $high]
    }
    return $extremes
}
