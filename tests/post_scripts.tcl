# Known-answer tests for the benches' post scripts, on synthetic run folders
# Sourced by tests/run.tcl, which provides the harness.

set post_folder [file join $root benches post]

# A channel reading: V_X and V_Y approach their final values from the offset
# with time constant tau, or {tau_x tau_y}, with the mixers' 2 f_LO ripple on
# top. The tail {dx dy} adds one period of a slow sine over the last five LO
# cycles, which averages to zero over the five but to -0.55 of its amplitude
# over the last one. EL carries 0.8 mV peak-to-peak at 2 f_LO and a 5 mV step
# in the second cycle.
proc write_reading {folder name offset final tau idd {tail {0 0}} {columns {time vx vy idd el}}} {
    lassign $offset x0 y0
    lassign $final x1 y1
    lassign $tau tau_x tau_y
    if {$tau_y eq ""} {
        set tau_y $tau_x
    }
    lassign $tail dx dy
    set channel [open [file join $folder $name] w]
    puts $channel $columns
    set step 10e-9
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * $step}]
        set approach_x [expr {$tau_x > 0 ? 1.0 - exp(-$t / $tau_x) : 1.0}]
        set approach_y [expr {$tau_y > 0 ? 1.0 - exp(-$t / $tau_y) : 1.0}]
        set ripple [expr {0.02 * sin(2.0 * $::pi * 2e6 * $t)}]
        set wobble [expr {$k > 3500 ? sin(2.0 * $::pi * ($k - 3500) / 500.0) : 0.0}]
        set x [expr {$x0 + ($x1 - $x0) * $approach_x + $ripple + $dx * $wobble}]
        set y [expr {$y0 + ($y1 - $y0) * $approach_y - $ripple + $dy * $wobble}]
        set el [expr {0.45 + 0.4e-3 * cos(2.0 * $::pi * 2e6 * $t) + ($t > 1.2e-6 && $t < 1.4e-6 ? 5e-3 : 0.0)}]
        set row [format "%.12e %.12e %.12e %.12e %.12e" $t $x $y $idd $el]
        puts $channel [join [lrange $row 0 [expr {[llength $columns] - 1}]] " "]
    }
    close $channel
}

# Offset plus G * V_e * Y, with the channel's own phase rotation
proc reading_value {offset gain admittance rotation_deg} {
    lassign $offset x0 y0
    lassign $admittance ymag phase_deg
    set angle [expr {($phase_deg + $rotation_deg) * $::pi / 180.0}]
    set magnitude [expr {$gain * 30e-3 * $ymag}]
    list [expr {$x0 + $magnitude * cos($angle)}] [expr {$y0 + $magnitude * sin($angle)}]
}

proc run_log {folder text} {
    set channel [open [file join $folder run.log] w]
    puts $channel $text
    close $channel
}

proc run_post {script folder} {
    run_post_args $script $folder
}

proc run_post_args {script folder args} {
    global post_folder env
    set saved [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] [file join $post_folder $script] {*}$args 2>@1} output]
    if {$saved eq ""} {
        unset env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    list $code $figures $output
}

proc post_result {script folder} {
    lassign [run_post $script $folder] code figures output
    if {$code != 0} {
        error "$script failed: $output"
    }
    return $figures
}

proc post_rejects {script folder pattern} {
    lassign [run_post $script $folder] code figures output
    if {$code == 0} {
        error "$script passed on bad input"
    }
    if {![string match $pattern $output]} {
        error "$script said '$output', expected '$pattern'"
    }
}

proc scratch_folder {} {
    set folder [file join [pwd] build tests [clock microseconds]]
    file mkdir $folder
    return $folder
}

# 10 kOhm + 22 pF read with a known |Y| error (%) and phase error (deg)
proc admittance_folder {{error {1.0 0.5}}} {
    set folder [scratch_folder]
    set offset {0.004 -0.002}
    set reference [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 1e6]]
    lassign $reference ymag phase
    lassign $error ymag_pct phase_deg
    set test [list [expr {$ymag * (1.0 + $ymag_pct / 100.0)}] [expr {$phase + $phase_deg}]]
    write_reading $folder offset.txt $offset $offset 0 168e-6 {0.1e-3 -0.1e-3}
    write_reading $folder calibration.txt $offset [reading_value $offset 25e3 {1e-4 0} 12] 2e-6 168e-6 \
        {-0.2e-3 0.15e-3}
    write_reading $folder test_load.txt $offset [reading_value $offset 25e3 $test 12] 2e-6 168e-6 \
        {0.3e-3 0.2e-3}
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

test "channel_admittance post finds a known |Y| and phase error" {
    set figures [post_result channel_admittance.tcl [admittance_folder {1.0 0.5}]]
    near [dict get $figures ymag_err_pct] 1.0 1e-3 "ymag_err_pct"
    near [dict get $figures phase_err_deg] 0.5 1e-3 "phase_err_deg"
    near [dict get $figures ymag_us] [expr {81.0214 * 1.01}] 2e-3 "ymag_us"
    near [dict get $figures gain_v_per_a] 25e3 1.0 "gain_v_per_a"
}

test "channel_admittance post reports negative errors by their magnitude" {
    set figures [post_result channel_admittance.tcl [admittance_folder {-1.3 -0.7}]]
    near [dict get $figures ymag_err_pct] 1.3 1e-3 "ymag_err_pct"
    near [dict get $figures phase_err_deg] 0.7 1e-3 "phase_err_deg"
    near [dict get $figures ymag_us] [expr {81.0214 * 0.987}] 2e-3 "ymag_us"
    set figures [post_result channel_admittance.tcl [admittance_folder {-0.4 0.9}]]
    near [dict get $figures ymag_err_pct] 0.4 1e-3 "ymag_err_pct with a positive phase error"
    near [dict get $figures phase_err_deg] 0.9 1e-3 "phase_err_deg with a negative |Y| error"
}

test "channel_admittance post finds a known EL disturbance in the last cycle" {
    set figures [post_result channel_admittance.tcl [admittance_folder]]
    near [dict get $figures el_pp_uv] 800.0 0.01 "el_pp_uv"
}

test "channel_admittance post rejects an offset reading without EL" {
    set folder [admittance_folder]
    write_reading $folder offset.txt {0.004 -0.002} {0.004 -0.002} 0 168e-6 {0 0} {time vx vy idd}
    post_rejects channel_admittance.tcl $folder "*offset has no column el*"
}

test "channel_admittance post rejects a transient operating point" {
    set folder [admittance_folder]
    run_log $folder "op_el_mv = 0.1\nNote: Transient op started"
    post_rejects channel_admittance.tcl $folder "*transient operating point*"
}

test "channel_admittance post rejects a log with no operating-point proof" {
    set folder [admittance_folder]
    run_log $folder "No. of Data Rows : 1"
    post_rejects channel_admittance.tcl $folder "*operating-point proof*"
}

test "channel_admittance post rejects a missing reading" {
    set folder [admittance_folder]
    file delete [file join $folder test_load.txt]
    post_rejects channel_admittance.tcl $folder "*test_load.txt*"
}

test "channel_admittance post rejects a garbled reading" {
    set folder [admittance_folder]
    file copy -force [file join $cases table_text.txt] [file join $folder calibration.txt]
    post_rejects channel_admittance.tcl $folder "*not a number*"
}

# Randles cell before and after, with unequal errors and settling in each
# order. The rotation is the channel's own phase, which sets how much of the
# step lands on V_Y.
proc randles_folder {before_error after_error before_tau after_tau {rotation 0}} {
    set folder [scratch_folder]
    set offset {0.004 -0.002}
    write_reading $folder offset.txt $offset $offset 0 170e-6 {0.1e-3 0.05e-3}
    write_reading $folder calibration.txt $offset [reading_value $offset 25e3 {1e-4 0} $rotation] \
        2e-6 170e-6 {-0.15e-3 0.1e-3}
    foreach {state cdl rct error tau tail} [list \
            before 1000e-12 10e9 $before_error $before_tau {0.2e-3 -0.1e-3} \
            after 500e-12 15e9 $after_error $after_tau {-0.1e-3 0.2e-3}] {
        write_reading $folder $state.txt $offset [randles_final $offset $cdl $rct $error $rotation] \
            $tau 170e-6 $tail
    }
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

proc randles_final {offset cdl rct error rotation} {
    lassign [measure::admittance_of [measure::impedance_randles 10e3 $cdl $rct 1e6]] ymag phase
    lassign $error ymag_pct phase_deg
    set admittance [list [expr {$ymag * (1.0 + $ymag_pct / 100.0)}] [expr {$phase + $phase_deg}]]
    reading_value $offset 25e3 $admittance $rotation
}

# Closed form of the whole-cycle averages of an exponential approach: in cycle
# k (from 0) the average is off by (tau/T) (1 - exp(-T/tau)) exp(-k T/tau) of
# the step, and the count ends with the first cycle from which both outputs
# stay inside 0.5% of the final magnitude. tau is one value or {tau_x tau_y}.
proc expected_settle {offset final tau} {
    lassign $offset x0 y0
    lassign $final x1 y1
    lassign $tau tau_x tau_y
    if {$tau_y eq ""} {
        set tau_y $tau_x
    }
    set band [expr {0.005 * hypot($x1, $y1)}]
    set shape_x [expr {$tau_x / 1e-6 * (1.0 - exp(-1e-6 / $tau_x))}]
    set shape_y [expr {$tau_y / 1e-6 * (1.0 - exp(-1e-6 / $tau_y))}]
    set count 0
    for {set k 0} {$k < 40} {incr k} {
        set miss_x [expr {abs($x1 - $x0) * $shape_x * exp(-$k * 1e-6 / $tau_x)}]
        set miss_y [expr {abs($y1 - $y0) * $shape_y * exp(-$k * 1e-6 / $tau_y)}]
        if {$miss_x > $band || $miss_y > $band} {
            set count [expr {$k + 2}]
        }
    }
    return $count
}

test "channel_tt post counts settling as the closed form: 12 cycles at tau = 2 us and 22 at 4 us" {
    set offset {0.004 -0.002}
    set figures [post_result channel_tt.tcl [randles_folder {0 0} {0 0} 2e-6 4e-6]]
    set before [expected_settle $offset [randles_final $offset 1000e-12 10e9 {0 0} 0] 2e-6]
    set after [expected_settle $offset [randles_final $offset 500e-12 15e9 {0 0} 0] 4e-6]
    same $before 12 "closed form at tau 2 us"
    same $after 22 "closed form at tau 4 us"
    same [dict get $figures before_settle_cycles] $before "before_settle_cycles"
    same [dict get $figures after_settle_cycles] $after "after_settle_cycles"
    same [dict get $figures settle_cycles] $after "settle_cycles"
}

test "channel_tt post picks the worst of both Randles states, in both orders" {
    set offset {0.004 -0.002}
    foreach {before after} {{{0.5 -0.2} 2e-6} {{-1.5 0.8} 4e-6} {{-1.5 0.8} 4e-6} {{0.5 -0.2} 2e-6}} {
        lassign $before before_error before_tau
        lassign $after after_error after_tau
        set figures [post_result channel_tt.tcl [randles_folder $before_error $after_error $before_tau $after_tau]]
        near [dict get $figures randles_ymag_err_pct] 1.5 0.02 "randles_ymag_err_pct"
        near [dict get $figures randles_phase_err_deg] 0.8 2e-3 "randles_phase_err_deg"
        near [dict get $figures idd_ua] 170.0 1e-6 "idd_ua"

        # the slower state sets the figure, whichever state it is
        set slow_error [expr {$before_tau > $after_tau ? $before_error : $after_error}]
        set slow_state [expr {$before_tau > $after_tau ? "before" : "after"}]
        lassign [expr {$slow_state eq "before" ? {1000e-12 10e9} : {500e-12 15e9}}] cdl rct
        set final [randles_final $offset $cdl $rct $slow_error 0]
        same [dict get $figures settle_cycles] [expected_settle $offset $final 4e-6] "settle_cycles"
        same [dict get $figures ${slow_state}_settle_cycles] [dict get $figures settle_cycles] "slow state"
    }
}

# With the channel's phase at 40 deg, V_X and V_Y carry steps of similar size,
# so the output with the longer tau sets each state's count.
test "channel_tt post waits for the slower of V_X and V_Y" {
    set offset {0.004 -0.002}
    set figures [post_result channel_tt.tcl [randles_folder {0 0} {0 0} {2e-6 4e-6} {4e-6 2e-6} 40]]
    set before [expected_settle $offset [randles_final $offset 1000e-12 10e9 {0 0} 40] {2e-6 4e-6}]
    set after [expected_settle $offset [randles_final $offset 500e-12 15e9 {0 0} 40] {4e-6 2e-6}]
    same [dict get $figures before_settle_cycles] $before "before_settle_cycles, V_Y slower"
    same [dict get $figures after_settle_cycles] $after "after_settle_cycles, V_X slower"

    # each output alone settles well before the pair
    set x_alone [expected_settle $offset [randles_final $offset 1000e-12 10e9 {0 0} 40] {2e-6 1e-9}]
    set y_alone [expected_settle $offset [randles_final $offset 500e-12 15e9 {0 0} 40] {1e-9 2e-6}]
    if {$x_alone >= $before || $y_alone >= $after} {
        error "the input cannot tell a count on one output from a count on both"
    }
}

test "channel_tt post rejects a record too short to settle" {
    post_rejects channel_tt.tcl [randles_folder {0 0} {0 0} 2e-6 12e-6] "*too short*"
}

# The tail moves the last cycle by -0.11 mV on V_X and +0.055 mV on V_Y
test "channel_offset post reports signed offsets over the last five LO cycles" {
    set folder [scratch_folder]
    write_reading $folder offset.txt {0.0031 -0.0012} {0.0031 -0.0012} 0 170e-6 {0.2e-3 -0.1e-3}
    run_log $folder "op_el_mv = 0.1"
    set figures [post_result channel_offset.tcl $folder]
    near [dict get $figures vx_os_mv] 3.1 1e-6 "vx_os_mv"
    near [dict get $figures vy_os_mv] -1.2 1e-6 "vy_os_mv"
}

test "channel_offset post rejects a missing reading" {
    set folder [scratch_folder]
    run_log $folder "op_el_mv = 0.1"
    post_rejects channel_offset.tcl $folder "*offset.txt*"
}

# 1 dB less gain at 30 mV than at 3 mV
test "channel_compression post finds a known 1 dB compression" {
    set folder [scratch_folder]
    set offset {0.004 -0.002}
    set small_gain 25e3
    set large_gain [expr {$small_gain * 10 ** (-1.0 / 20.0)}]
    write_reading $folder offset.txt $offset $offset 0 170e-6 {0.05e-3 0.02e-3}
    set small [reading_value $offset $small_gain {1e-4 0} 20]
    lassign $offset x0 y0
    lassign $small xs ys
    set small [list [expr {$x0 + ($xs - $x0) / 10.0}] [expr {$y0 + ($ys - $y0) / 10.0}]]
    write_reading $folder small.txt $offset $small 2e-6 170e-6 {-0.03e-3 0.04e-3}
    write_reading $folder large.txt $offset [reading_value $offset $large_gain {1e-4 0} 20] 2e-6 170e-6 \
        {0.2e-3 -0.1e-3}
    run_log $folder "op_el_mv = 0.1"
    set figures [post_result channel_compression.tcl $folder]
    near [dict get $figures compression_db] 1.0 1e-3 "compression_db"
}

# TIA output tone: 0.3 uA into 72 kOhm, and 3 uA into 10% less. Before the
# tone's start at 2 us both records carry the same start-up transient, a DC
# step and a 20 mV burst at 1 MHz that die out by 2 us.
proc tia_startup {t} {
    if {$t >= 2e-6} {
        return 0.0
    }
    set fade [expr {(1.0 - $t / 2e-6) ** 2}]
    expr {$fade * (0.05 + 0.02 * sin(2.0 * $::pi * 1e6 * $t + 1.1))}
}

proc tia_folder {large_ratio} {
    set folder [scratch_folder]
    foreach {name current ratio} [list small 0.3e-6 1.0 large 3e-6 $large_ratio] {
        set channel [open [file join $folder $name.txt] w]
        puts $channel "time vout"
        for {set k 0} {$k <= 1200} {incr k} {
            set t [expr {$k * 10e-9}]
            set v [expr {0.004 + $ratio * 72e3 * $current * sin(2.0 * $::pi * 1e6 * $t + 0.3) \
                + [tia_startup $t]}]
            puts $channel [format "%.12e %.12e" $t $v]
        }
        close $channel
    }
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

test "tia_compression post finds a known compression" {
    set figures [post_result tia_compression.tcl [tia_folder 0.9]]
    near [dict get $figures compression_db] [expr {-20.0 * log10(0.9)}] 1e-3 "compression_db"
    near [dict get $figures small_zt_kohm] 72.0 1e-3 "small_zt_kohm"
}

test "tia_compression post rejects a missing run" {
    set folder [tia_folder 1.0]
    file delete [file join $folder large.txt]
    post_rejects tia_compression.tcl $folder "*large.txt*"
}

# TIA input range: 70 kOhm at 0.3 uA, and the levels compressed by known
# amounts, each with the start-up transient before 2 us
proc range_folder {levels} {
    set folder [scratch_folder]
    set runs [list small 0.3e-6 0.0]
    set level 0
    foreach {current compression} $levels {
        lappend runs level_[incr level] $current $compression
    }
    foreach {name current compression} $runs {
        set amplitude [expr {70e3 * $current * 10 ** (-$compression / 20.0)}]
        set channel [open [file join $folder $name.txt] w]
        puts $channel "time vout iin"
        for {set k 0} {$k <= 1200} {incr k} {
            set t [expr {$k * 10e-9}]
            set w [expr {2.0 * $::pi * 1e6 * $t}]
            puts $channel [format "%.12e %.12e %.12e" $t \
                [expr {0.004 + $amplitude * sin($w - 0.2) + [tia_startup $t]}] [expr {$current * sin($w)}]]
        }
        close $channel
    }
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

# 0.9 dB at 7.5 uA and 1.3 dB at 9 uA put 1 dB at 7.875 uA
set range_levels {3e-6 0.05 4.5e-6 0.2 6e-6 0.5 7.5e-6 0.9 9e-6 1.3 12e-6 2.0}

test "tia_range post finds a known 1 dB point" {
    set figures [post_result tia_range.tcl [range_folder $range_levels]]
    near [dict get $figures range_1db_ua] 7.875 1e-3 "range_1db_ua"
    near [dict get $figures small_zt_kohm] 70.0 1e-3 "small_zt_kohm"
    near [dict get $figures level_4_ua] 7.5 1e-4 "level_4_ua"
    near [dict get $figures level_4_db] 0.9 1e-4 "level_4_db"
}

test "tia_range post takes the levels in either order" {
    set reversed {}
    foreach {current compression} [lreverse $range_levels] {
        lappend reversed $compression $current
    }
    set figures [post_result tia_range.tcl [range_folder $reversed]]
    near [dict get $figures range_1db_ua] 7.875 1e-3 "range_1db_ua"
    near [dict get $figures level_1_ua] 12.0 1e-4 "level_1_ua"
}

test "tia_range post fails when no two levels bracket 1 dB" {
    post_rejects tia_range.tcl [range_folder {3e-6 0.05 4.5e-6 0.2 6e-6 0.5 7.5e-6 0.6 9e-6 0.7 12e-6 0.9}] \
        "*never reaches 1 dB up to the largest amplitude 1.2e-05 (0.9 dB there)*"
    post_rejects tia_range.tcl [range_folder {3e-6 1.2 4.5e-6 1.5 6e-6 1.8 7.5e-6 2.0 9e-6 2.2 12e-6 2.5}] \
        "*already 1.2 dB at the smallest amplitude 3e-06*"
}

test "tia_range post rejects a missing level or column" {
    set folder [range_folder $range_levels]
    file delete [file join $folder level_6.txt]
    post_rejects tia_range.tcl $folder "*level_6.txt*"
    set folder [range_folder $range_levels]
    set channel [open [file join $folder level_2.txt] w]
    puts $channel "time vout\n0 0\n1e-6 0\n2e-6 0"
    close $channel
    post_rejects tia_range.tcl $folder "*level_2.txt has no column iin*"
}

test "tia_range post takes the level count of the low range's deck" {
    # five levels as tia_range_low.sp writes them; the first is the compression row's
    set folder [range_folder {10e-6 0.03 20e-6 0.4 40e-6 0.8 60e-6 1.4 80e-6 2.8}]
    lassign [run_post_args tia_range.tcl $folder 5] code figures output
    if {$code != 0} {
        error "tia_range.tcl 5 failed: $output"
    }
    near [dict get $figures first_level_db] 0.03 1e-4 "first_level_db"
    near [dict get $figures range_1db_ua] [expr {40.0 + 0.2 / 0.6 * 20.0}] 1e-3 "range_1db_ua"
    # six levels asked of a folder with five
    lassign [run_post_args tia_range.tcl $folder] code figures output
    if {$code == 0 || ![string match "*level_6.txt*" $output]} {
        error "tia_range.tcl read six levels from a folder with five: $output"
    }
    foreach count {x 1 2.5} {
        lassign [run_post_args tia_range.tcl $folder $count] code figures output
        if {$code == 0 || ![string match "*whole number of at least 2, not '$count'*" $output]} {
            error "tia_range.tcl took the level count '$count': $output"
        }
    }
}

test "opguard rejects a missing log" {
    post_rejects opguard.tcl [scratch_folder] "*no ngspice log*"
}

# Tian's runs for known two-pole loops, one a probe suffix, from LOW to 1 GHz.
# With V(A) = 0 in run 1 the method reads T from I(Vtian) = T/(1 + T) in run 2.
proc tian_folder {suffixes loops low proof} {
    set folder [scratch_folder]
    set freqs [log_grid $low 1e9 40]
    set header1 frequency
    set header2 frequency
    foreach suffix $suffixes {
        append header1 " v(a_$suffix) v(a_$suffix)"
        append header2 " i(v_tian_$suffix) i(v_tian_$suffix)"
    }
    set run1 [open [file join $folder tian_run1.txt] w]
    set run2 [open [file join $folder tian_run2.txt] w]
    puts $run1 $header1
    puts $run2 $header2
    set gains {}
    foreach loop $loops {
        lappend gains [two_pole_gain $freqs {*}$loop]
    }
    set k 0
    foreach f $freqs {
        set row1 [list $f]
        set row2 [list $f]
        foreach gain $gains {
            set t [lindex $gain $k]
            set current [measure::cdiv $t [list [expr {1.0 + [lindex $t 0]}] [lindex $t 1]]]
            lappend row1 0.0 0.0
            lappend row2 {*}$current
        }
        puts $run1 [join $row1 " "]
        puts $run2 [join $row2 " "]
        incr k
    }
    close $run1
    close $run2
    run_log $folder $proof
    return $folder
}

# The main loop through WE0 on the electrode, through WE0 with the cartridge
# removed, in the gap with TIE closed, and the replica
proc boost_folder {loops} {
    tian_folder {e w g r} $loops 1e3 "op_el_mv = 0.1"
}

# Margins 64.2, 66.8, 53.7 and 77.5 deg: the gap is the worst loop and the
# electrode the worse of the two pad states. The second set turns both round.
set boost_loops {{30.0 1e5 5e6} {50.0 1e5 1e7} {40.0 1e5 4e6} {50.0 1e5 2e7}}
set boost_loops_turned {{50.0 1e5 1e7} {30.0 1e5 5e6} {200.0 1e4 3e7} {40.0 1e5 4e6}}

proc boost_margins {loops} {
    set margins {}
    foreach loop $loops {
        lappend margins [lindex [two_pole_margin {*}$loop] 0]
    }
    return $margins
}

test "boost_loop post finds each loop's known phase margin" {
    set figures [post_result boost_loop.tcl [boost_folder $boost_loops]]
    foreach expected [boost_margins $boost_loops] name {electrode we_pad gap replica} {
        near [dict get $figures pm_${name}_deg] $expected 0.3 "pm_${name}_deg"
    }
}

test "boost_loop post takes the worst loop, and the worse pad state, in either order" {
    foreach loops [list $boost_loops $boost_loops_turned] {
        set figures [post_result boost_loop.tcl [boost_folder $loops]]
        lassign [boost_margins $loops] electrode we_pad gap replica
        foreach name {pm_deg pm_pad_deg} {
            same [llength [dict get $figures $name]] 1 "number of values printed as $name"
        }
        near [dict get $figures pm_deg] [tcl::mathfunc::min $electrode $we_pad $gap $replica] 0.3 "pm_deg"
        near [dict get $figures pm_pad_deg] [tcl::mathfunc::min $electrode $we_pad] 0.3 "pm_pad_deg"
    }
}

test "boost_loop post rejects a missing probe run" {
    set folder [boost_folder $boost_loops]
    file delete [file join $folder tian_run2.txt]
    post_rejects boost_loop.tcl $folder "*tian_run2.txt*"
}

# Figures that a deck in tests/cases prints when ngspice runs it
proc ngspice_figures {deck} {
    global cases
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on the path"
    }
    set here [pwd]
    cd $cases
    catch {exec {*}$ngspice -b $deck 2>@1} output
    cd $here
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict lappend figures $name $value
        }
    }
    list $figures $output
}

# 70 kOhm with a 5 MHz pole: 96.732 dBOhm at 1 MHz, and -3 dB at
# 5 MHz * sqrt(10^0.3 - 1) = 4.988 MHz
test "tia_ac measurement finds a known transimpedance, bandwidth and input impedance" {
    lassign [ngspice_figures tia_ac_known.sp] figures output
    near [dict get $figures zt_1meg_dbohm] 96.732 0.002 "zt_1meg_dbohm"
    near [dict get $figures bw_mhz] 4.988 0.005 "bw_mhz"
    near [dict get $figures zin_1meg_ohm] 100.0 0.01 "zin_1meg_ohm"
}

test "tia_ac measurement prints each figure once" {
    lassign [ngspice_figures tia_ac_known.sp] figures output
    foreach name {zt_1meg_dbohm bw_mhz zin_1meg_ohm} {
        if {![dict exists $figures $name]} {
            error "$name is not printed"
        }
    }
    dict for {name values} $figures {
        same [llength $values] 1 "number of values printed as $name"
    }
}

test "tia_ac measurement errors out when the bandwidth is beyond the sweep" {
    lassign [ngspice_figures tia_ac_no_corner.sp] figures output
    if {![string match "*Error:*" $output]} {
        error "no ngspice error for a missing -3 dB point"
    }
    if {[dict exists $figures bw_mhz] && [string is double -strict [dict get $figures bw_mhz]]} {
        error "a bandwidth was printed: [dict get $figures bw_mhz]"
    }
}

# Mixer block bench: gains 0.37 with 0.05 dB of compression (0.1 dB with the
# DC shift up, 0.02 dB down), every cell settling from zero with tau = 2 us
proc write_columns {folder name columns duration expressions} {
    set channel [open [file join $folder $name] w]
    puts $channel "time $columns"
    for {set k 0} {$k <= int($duration / 10e-9)} {incr k} {
        set t [expr {$k * 10e-9}]
        set settle [expr {1.0 - exp(-$t / 2e-6)}]
        set ripple [expr {0.01 * sin(2.0 * $::pi * 2e6 * $t)}]
        set row [list [format %.12e $t]]
        foreach expression $expressions {
            lappend row [format %.12e [expr $expression]]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc mixer_lin_folder {} {
    set folder [scratch_folder]
    set small {0.021 * 0.37}
    set columns "supply small_amplitude large_amplitude idle small large idle_up small_up large_up\
        idle_down small_down large_down large_p large_n large_up_n large_down_n"
    set expressions [list 1.8 0.021 0.21 \
        0.0 "$small * \$settle + \$ripple" "0.21 * 0.37 * 10 ** (-0.05 / 20.0) * \$settle + \$ripple" \
        0.001 "0.001 + $small * \$settle" "0.001 + 0.21 * 0.37 * 10 ** (-0.1 / 20.0) * \$settle" \
        -0.001 "-0.001 + $small * \$settle" "-0.001 + 0.21 * 0.37 * 10 ** (-0.02 / 20.0) * \$settle" \
        1.58 1.55 1.50 1.52]
    write_columns $folder mixer_lin.txt $columns 26e-6 $expressions
    run_log $folder "outp_idle_v = 1.56"
    return $folder
}

# 0.7869 exp(-k / 2) of the step falls inside 0.5% from cycle k = 11: 12 cycles
test "mixer_lin post finds known gains, compression, load drop and settling" {
    set figures [post_result mixer_lin.tcl [mixer_lin_folder]]
    near [dict get $figures gain_small] 0.37 1e-5 "gain_small"
    near [dict get $figures compression_db] 0.05 1e-4 "compression_db"
    near [dict get $figures compression_up_db] 0.1 1e-4 "compression_up_db"
    near [dict get $figures compression_down_db] 0.02 1e-4 "compression_down_db"
    near [dict get $figures load_drop_max_v] 0.30 1e-6 "load_drop_max_v"
    same [dict get $figures settle_cycles] 12 "settle_cycles"
}

test "mixer_lin post rejects a log with no output level" {
    set folder [mixer_lin_folder]
    run_log $folder "No. of Data Rows : 1"
    post_rejects mixer_lin.tcl $folder "*outp_idle_v*"
}

test "mixer_lin post rejects a missing column" {
    set folder [mixer_lin_folder]
    write_columns $folder mixer_lin.txt "supply small" 26e-6 {1.8 0.0}
    post_rejects mixer_lin.tcl $folder "*mixer_lin.txt has no column small_amplitude*"
}

# Offset ramping by 0.02 mV per LO cycle from 1.8 mV: 2.18 mV over the last
# two cycles (2.19 over the last one) and 2.14 mV over the two before them
proc mixer_offset_folder {} {
    set folder [scratch_folder]
    write_columns $folder mixer_offset.txt offset 20e-6 [list {1.8e-3 + 20.0 * $t + $ripple}]
    run_log $folder "outp_v = 1.56"
    return $folder
}

test "mixer_offset post finds a known offset and drift" {
    set figures [post_result mixer_offset.tcl [mixer_offset_folder]]
    near [dict get $figures vos_mv] 2.18 1e-6 "vos_mv"
    near [dict get $figures vos_drift_mv] 0.04 1e-6 "vos_drift_mv"
}

test "mixer_offset post rejects a garbled record" {
    set folder [mixer_offset_folder]
    file copy -force [file join $cases table_text.txt] [file join $folder mixer_offset.txt]
    post_rejects mixer_offset.tcl $folder "*not a number*"
}

# Mismatch samples as signoff leaves them, one folder a sample
proc samples_folder {offsets} {
    set folder [scratch_folder]
    set index 0
    foreach offset $offsets {
        set sample [file join $folder tt_1v80_27C_sample_[incr index]]
        file mkdir $sample
        set channel [open [file join $sample run.log] w]
        puts $channel "outp_v = 1.56"
        close $channel
        set channel [open [file join $sample post.log] w]
        puts $channel "vos_mv = $offset\nvos_drift_mv = 0.001"
        close $channel
    }
    return $folder
}

test "sample_stats finds a known mean and sigma" {
    set folder [samples_folder {0.3 -0.1 0.5 -0.3}]
    lassign [run_post_args sample_stats.tcl $folder $folder tt_1v80_27C vos_mv outp_v] code figures output
    same $code 0 "exit code"
    near [dict get $figures vos_mv_mean] 0.1 1e-9 "vos_mv_mean"
    near [dict get $figures vos_mv_sigma] [expr {sqrt(0.4 / 3.0)}] 1e-6 "vos_mv_sigma"
    near [dict get $figures outp_v_mean] 1.56 1e-9 "outp_v_mean"
    same [dict get $figures samples] 4 "samples"
}

test "sample_stats rejects a missing or repeated figure and a missing corner" {
    set folder [samples_folder {0.3 -0.1 0.5}]
    set channel [open [file join $folder tt_1v80_27C_sample_2 post.log] w]
    puts $channel "vos_drift_mv = 0.001"
    close $channel
    lassign [run_post_args sample_stats.tcl $folder $folder tt_1v80_27C vos_mv] code figures output
    same [expr {$code != 0}] 1 "exit without the figure"
    if {![string match "*tt_1v80_27C_sample_2 prints vos_mv 0 times*" $output]} {
        error "message '$output'"
    }
    lassign [run_post_args sample_stats.tcl $folder $folder tt_1v80_27C outp_v vos_drift_mv] code
    same $code 0 "exit with the figures present"

    set channel [open [file join $folder tt_1v80_27C_sample_3 post.log] a]
    puts $channel "vos_drift_mv = 0.002"
    close $channel
    lassign [run_post_args sample_stats.tcl $folder $folder tt_1v80_27C vos_drift_mv] code figures output
    if {$code == 0 || ![string match "*sample_3 prints vos_drift_mv 2 times*" $output]} {
        error "a repeated figure gave '$output'"
    }

    lassign [run_post_args sample_stats.tcl $folder $folder ss_1v70_0C outp_v] code figures output
    if {$code == 0 || ![string match "*no samples of ss_1v70_0C*" $output]} {
        error "a missing corner gave '$output'"
    }
}

test "opguard takes a bench's own proof figure and rejects its absence" {
    set folder [scratch_folder]
    run_log $folder "ref_v = 1.33"
    lassign [run_post_args opguard.tcl $folder ref_v] code
    same $code 0 "exit with the proof"
    lassign [run_post_args opguard.tcl $folder idd_ua] code
    same [expr {$code != 0}] 1 "exit without the proof"
    run_log $folder "ref_v = "
    lassign [run_post_args opguard.tcl $folder ref_v] code
    same [expr {$code != 0}] 1 "exit with an empty proof"
}

# Supply ripple: 70 kOhm at f_LO, ripple of 0.05 + 0.03j V/V at 1 MHz and
# 0.12j V/V at 3 MHz, so 0.8330 nA/mV at f_LO and 0.5714 nA/mV at 3 f_LO
proc ripple_folder {} {
    set folder [scratch_folder]
    set ripple [open [file join $folder ripple.txt] w]
    set transimpedance [open [file join $folder transimpedance.txt] w]
    puts $ripple "frequency vout vout"
    puts $transimpedance "frequency vout vout"
    foreach f {1e6 2e6 3e6} re {0.05 0.2 0.0} im {0.03 0.2 0.12} zt {70e3 35e3 20e3} {
        puts $ripple [format "%.12e %.12e %.12e" $f $re $im]
        puts $transimpedance [format "%.12e %.12e %.12e" $f 0.0 [expr {-$zt}]]
    }
    close $ripple
    close $transimpedance
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

test "supply_ripple post finds known ripple currents at f_LO and 3 f_LO" {
    set figures [post_result supply_ripple.tcl [ripple_folder]]
    near [dict get $figures ripple_flo_na_per_mv] [expr {1e6 * hypot(0.05, 0.03) / 70e3}] 1e-6 "ripple_flo_na_per_mv"
    near [dict get $figures ripple_3flo_na_per_mv] [expr {1e6 * 0.12 / 70e3 / 3.0}] 1e-6 "ripple_3flo_na_per_mv"
    near [dict get $figures zt_flo_kohm] 70.0 1e-9 "zt_flo_kohm"
}

test "supply_ripple post rejects a missing run" {
    set folder [ripple_folder]
    file delete [file join $folder transimpedance.txt]
    post_rejects supply_ripple.tcl $folder "*transimpedance.txt*"
}

test "supply_ripple post rejects a garbled run" {
    set folder [ripple_folder]
    file copy -force [file join $cases table_text.txt] [file join $folder ripple.txt]
    post_rejects supply_ripple.tcl $folder "*not a number*"
}

test "supply_ripple and boost_loop posts reject runs on different frequency points" {
    set folder [ripple_folder]
    set channel [open [file join $folder transimpedance.txt] w]
    puts $channel "frequency vout vout\n1e6 0 -70e3\n2.5e6 0 -35e3\n3e6 0 -20e3"
    close $channel
    post_rejects supply_ripple.tcl $folder "*ripple.txt and transimpedance.txt have different frequency points*"

    set folder [boost_folder $boost_loops]
    set channel [open [file join $folder tian_run2.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set channel [open [file join $folder tian_run2.txt] w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
    post_rejects boost_loop.tcl $folder "*tian_run1.txt and tian_run2.txt have different frequency points*"
}

test "supply_ripple post rejects runs without a frequency column" {
    set folder [ripple_folder]
    set channel [open [file join $folder ripple.txt] w]
    puts $channel "time vout\n0 0.1\n1e-9 0.2"
    close $channel
    post_rejects supply_ripple.tcl $folder "*ripple.txt has no column frequency*"
}

test "supply_ripple post rejects runs without the 3 MHz point" {
    set folder [ripple_folder]
    foreach name {ripple transimpedance} {
        set channel [open [file join $folder $name.txt] w]
        puts $channel "frequency vout vout\n1e6 0.05 0.03\n2e6 0.2 0.2"
        close $channel
    }
    post_rejects supply_ripple.tcl $folder "*no point at 1 MHz and 3 MHz*"
}

# Mixer input pair through the LO crossings: a level with a small ripple in
# each column, one column set to the given value at the last Q crossing, and a
# dip early in the record that the figures must ignore. The gate columns hold
# the drop of the higher quad gate below VDD, at most 0.02 V unless one is set.
proc mixer_lo_folder {dip_column dip} {
    set folder [scratch_folder]
    set levels {i_up_m1 0.21 i_up_m2 0.19 i_down_m1 0.17 i_down_m2 0.20
        q_up_m1 0.30 q_up_m2 0.28 q_down_m1 0.26 q_down_m2 0.31
        i_up_gate 0.0 i_down_gate 0.0 q_up_gate 0.0 q_down_gate 0.0}
    set expressions {}
    dict for {column level} $levels {
        set expression "$level + 0.02 * sin(2.0 * \$::pi * 1e6 * \$t) - (\$t > 3e-6 && \$t < 3.02e-6 ? 0.5 : 0.0)"
        if {$column eq $dip_column} {
            set expression "\$t > 11.25e-6 && \$t < 11.27e-6 ? $dip : $expression"
        }
        lappend expressions $expression
    }
    write_columns $folder mixer_lo.txt [dict keys $levels] 12e-6 $expressions
    run_log $folder "outp_idle_v = 1.69"
    return $folder
}

test "mixer_lo post finds the least margin in each cell and overall, in either order" {
    foreach {column cell} {q_up_m1 q_up q_down_m2 q_down} {
        set figures [post_result mixer_lo.tcl [mixer_lo_folder $column 0.12]]
        near [dict get $figures sat_input_mv] 120.0 1e-6 "sat_input_mv with the dip in $column"
        near [dict get $figures sat_${cell}_mv] 120.0 1e-6 "sat_${cell}_mv"
        near [dict get $figures sat_i_up_mv] 170.0 1e-6 "sat_i_up_mv"
        near [dict get $figures sat_i_down_mv] 150.0 1e-6 "sat_i_down_mv"
    }
    set figures [post_result mixer_lo.tcl [mixer_lo_folder q_up_m1 0.12]]
    near [dict get $figures sat_q_down_mv] 240.0 1e-6 "sat_q_down_mv"
}

test "mixer_lo post finds the largest gate drop, in either order" {
    foreach column {i_up_gate q_down_gate} {
        set figures [post_result mixer_lo.tcl [mixer_lo_folder $column 0.045]]
        near [dict get $figures gate_drop_mv] 45.0 1e-6 "gate_drop_mv with the drop in $column"
    }
    set figures [post_result mixer_lo.tcl [mixer_lo_folder q_up_m1 0.12]]
    near [dict get $figures gate_drop_mv] 20.0 1e-6 "gate_drop_mv with no drop"
}

test "mixer_lo post keeps the sign of a margin lost to triode" {
    set figures [post_result mixer_lo.tcl [mixer_lo_folder q_down_m1 -0.03]]
    near [dict get $figures sat_input_mv] -30.0 1e-6 "sat_input_mv"
}

test "mixer_lo post rejects a missing column" {
    set folder [mixer_lo_folder q_up_m1 0.12]
    write_columns $folder mixer_lo.txt "i_up_m1 i_up_m2" 12e-6 {0.2 0.2}
    post_rejects mixer_lo.tcl $folder "*mixer_lo has no column i_down_m1*"
}

test "mixer_lo post rejects a log with no output level" {
    set folder [mixer_lo_folder q_up_m1 0.12]
    run_log $folder "No. of Data Rows : 1"
    post_rejects mixer_lo.tcl $folder "*outp_idle_v*"
}

# Tian's runs of the VPARK buffer, with cells and with the cartridge removed
proc vpark_folder {loops} {
    tian_folder {c o} $loops 10 "vpark_vcm_mv = 2.5"
}

test "vpark_loop post finds both known margins and the lower, in either order" {
    set loops {{300.0 100.0 1e5} {300.0 100.0 3e4}}
    foreach order [list $loops [lreverse $loops]] {
        set figures [post_result vpark_loop.tcl [vpark_folder $order]]
        set expected {}
        foreach loop $order name {cells open} {
            lassign [two_pole_margin {*}$loop] margin
            near [dict get $figures pm_${name}_deg] $margin 0.3 "pm_${name}_deg"
            lappend expected $margin
        }
        near [dict get $figures pm_deg] [tcl::mathfunc::min {*}$expected] 0.3 "pm_deg"
    }
}

test "vpark_loop post rejects a missing probe run or operating point" {
    set loops {{300.0 100.0 1e5} {300.0 100.0 3e4}}
    set folder [vpark_folder $loops]
    file delete [file join $folder tian_run2.txt]
    post_rejects vpark_loop.tcl $folder "*tian_run2.txt*"
    set folder [vpark_folder $loops]
    run_log $folder "op_el_mv = 0.1"
    post_rejects vpark_loop.tcl $folder "*no operating-point proof (vpark_vcm_mv)*"
}

# Two-resistor calibration: every reading is the offset plus G V_e / (Z + Z_s),
# with 25 kV/A, a channel phase of 12 deg and 97 Ohm + j113 Ohm in series.
# Each load reads as R / ((1 + e / 100) e^(j p)), so the two-resistor
# calibration gives the |Y| error e (%) and the phase error p (deg).
set two_series [list 97.0 [expr {2.0 * $pi * 1e6 * 18e-6}]]

proc series_value {offset z} {
    global two_series
    set angle [expr {12.0 * $::pi / 180.0}]
    set gain [list [expr {25e3 * 30e-3 * cos($angle)}] [expr {25e3 * 30e-3 * sin($angle)}]]
    set v [measure::cdiv $gain [list [expr {[lindex $z 0] + [lindex $two_series 0]}] \
        [expr {[lindex $z 1] + [lindex $two_series 1]}]]]
    list [expr {[lindex $offset 0] + [lindex $v 0]}] [expr {[lindex $offset 1] + [lindex $v 1]}]
}

proc resistors_folder {errors} {
    set folder [scratch_folder]
    set offset {0.004 -0.002}
    write_reading $folder offset.txt $offset $offset 0 168e-6 {0.1e-3 -0.1e-3}
    write_reading $folder cal_10k.txt $offset [series_value $offset {10e3 0}] 2e-6 168e-6 {-0.2e-3 0.15e-3}
    write_reading $folder cal_100k.txt $offset [series_value $offset {100e3 0}] 2e-6 168e-6 {0.1e-3 0.1e-3}
    foreach {label ohm} {33k 33e3 330k 330e3 1meg 1e6} error $errors {
        lassign $error ymag_pct phase_deg
        set angle [expr {$phase_deg * $::pi / 180.0}]
        set scale [expr {$ohm / (1.0 + $ymag_pct / 100.0)}]
        set z [list [expr {$scale * cos($angle)}] [expr {-$scale * sin($angle)}]]
        write_reading $folder load_$label.txt $offset [series_value $offset $z] 2e-6 168e-6 {0.3e-3 -0.2e-3}
    }
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

test "two_resistor post finds known errors with both calibrations" {
    set figures [post_result two_resistor.tcl [resistors_folder {{0.1 -0.05} {-0.3 0.2} {0.2 -0.1}}]]
    foreach {label ymag_pct phase_deg} {33k 0.1 -0.05 330k -0.3 0.2 1meg 0.2 -0.1} {
        near [dict get $figures two_ymag_err_pct_$label] $ymag_pct 1e-4 "two_ymag_err_pct_$label"
        near [dict get $figures two_phase_err_deg_$label] $phase_deg 1e-4 "two_phase_err_deg_$label"
    }
    near [dict get $figures series_real_ohm] 97.0 0.01 "series_real_ohm"
    near [dict get $figures series_imag_ohm] [lindex $two_series 1] 0.01 "series_imag_ohm"

    # with one resistor the load reads (10 kOhm + Z_s) / (Z + Z_s) / 10 kOhm, so 33 kOhm reads 0.68 % high and 0.45 deg
    set figures [post_result two_resistor.tcl [resistors_folder {{0 0} {0 0} {0 0}}]]
    foreach {label ohm} {33k 33e3 330k 330e3 1meg 1e6} {
        lassign $two_series rs xs
        set ratio [measure::cdiv [list [expr {10e3 + $rs}] $xs] [list [expr {$ohm + $rs}] $xs]]
        near [dict get $figures one_ymag_err_pct_$label] [expr {100.0 * ([measure::cabs $ratio] * $ohm / 10e3 - 1.0)}] \
            1e-4 "one_ymag_err_pct_$label"
        near [dict get $figures one_phase_err_deg_$label] [measure::carg_deg $ratio] 1e-4 "one_phase_err_deg_$label"
        near [dict get $figures two_ymag_err_pct_$label] 0.0 1e-4 "two_ymag_err_pct_$label"
    }
    near [dict get $figures one_ymag_err_pct_33k] 0.680 0.001 "one_ymag_err_pct_33k"
    near [dict get $figures one_phase_err_deg_33k] 0.446 0.001 "one_phase_err_deg_33k"
}

test "two_resistor post picks the worst error in either order" {
    set figures [post_result two_resistor.tcl [resistors_folder {{-0.4 0.05} {0.1 0.1} {0.2 -0.25}}]]
    near [dict get $figures two_ymag_err_pct] 0.4 1e-4 "two_ymag_err_pct, worst first"
    near [dict get $figures two_phase_err_deg] 0.25 1e-4 "two_phase_err_deg, worst last"
    set figures [post_result two_resistor.tcl [resistors_folder {{0.2 -0.25} {0.1 0.1} {-0.4 0.05}}]]
    near [dict get $figures two_ymag_err_pct] 0.4 1e-4 "two_ymag_err_pct, worst last"
    near [dict get $figures two_phase_err_deg] 0.25 1e-4 "two_phase_err_deg, worst first"
}

test "two_resistor post rejects a missing reading" {
    set folder [resistors_folder {{0 0} {0 0} {0 0}}]
    file delete [file join $folder load_330k.txt]
    post_rejects two_resistor.tcl $folder "*no such file: *load_330k.txt*"
}

test "two_resistor post rejects a garbled reading" {
    set folder [resistors_folder {{0 0} {0 0} {0 0}}]
    file copy -force [file join $cases table_text.txt] [file join $folder cal_100k.txt]
    post_rejects two_resistor.tcl $folder "*cal_100k.txt line 3: '9.0002513e-0l' is not a number*"
}

test "two_resistor post rejects equal calibration readings" {
    set folder [resistors_folder {{0 0} {0 0} {0 0}}]
    file copy -force [file join $folder cal_10k.txt] [file join $folder cal_100k.txt]
    post_rejects two_resistor.tcl $folder "*the two calibration readings are equal*"
}

test "two_resistor post rejects a transient operating point" {
    set folder [resistors_folder {{0 0} {0 0} {0 0}}]
    run_log $folder "op_el_mv = 0.1\nNote: Transient op started"
    post_rejects two_resistor.tcl $folder "*ngspice fell back to a transient operating point*"
}

# Low range: two-resistor calibration on 1 kOhm and 3.3 kOhm, compression, supply

# Readings with the gain and series impedance of series_value; the small
# reading is a tenth of the 1 kOhm one, shrunk by the given compression
proc low_folder {errors {cell_error {0 0}} {compression_db 0.0} {currents {}}} {
    set folder [scratch_folder]
    set offset {0.0004 -0.0002}
    set names {offset cal_1k cal_3k3 load_1k5 load_4k7 load_10k cell small_1k}
    if {$currents eq ""} {
        set currents [lrepeat [llength $names] 205e-6]
    }
    foreach name $names current $currents {
        dict set idd $name $current
    }
    write_reading $folder offset.txt $offset $offset 0 [dict get $idd offset]
    set low [series_value $offset {1e3 0}]
    write_reading $folder cal_1k.txt $offset $low 2e-6 [dict get $idd cal_1k]
    write_reading $folder cal_3k3.txt $offset [series_value $offset {3.3e3 0}] 2e-6 [dict get $idd cal_3k3]
    foreach {label ohm} {1k5 1.5e3 4k7 4.7e3 10k 10e3} error $errors {
        write_reading $folder load_$label.txt $offset [series_value $offset [error_impedance [list $ohm 0] $error]] \
            2e-6 [dict get $idd load_$label]
    }
    write_reading $folder cell.txt $offset \
        [series_value $offset [error_impedance [measure::impedance_series_rc 1e3 220e-12 1e6] $cell_error]] \
        2e-6 [dict get $idd cell]
    set scale [expr {0.1 * pow(10.0, $compression_db / 20.0)}]
    set small [lmap o $offset v $low {expr {$o + $scale * ($v - $o)}}]
    write_reading $folder small_1k.txt $offset $small 2e-6 [dict get $idd small_1k]
    run_log $folder "op_el_mv = 0.1"
    return $folder
}

# The impedance that reads ymag_pct high and phase_deg more than z
proc error_impedance {z error} {
    lassign $error ymag_pct phase_deg
    set angle [expr {-$phase_deg * $::pi / 180.0}]
    measure::cmul $z [list [expr {cos($angle) / (1.0 + $ymag_pct / 100.0)}] \
        [expr {sin($angle) / (1.0 + $ymag_pct / 100.0)}]]
}

test "channel_low post finds known errors, compression and supply" {
    set figures [post_result channel_low.tcl [low_folder {{0.1 -0.05} {-0.3 0.2} {0.2 -0.1}} {1.2 -0.8} 0.05 \
        {201e-6 206e-6 204e-6 203e-6 202e-6 201e-6 207.5e-6 205e-6}]]
    foreach {label ymag_pct phase_deg} {1k5 0.1 -0.05 4k7 -0.3 0.2 10k 0.2 -0.1} {
        near [dict get $figures ymag_err_pct_$label] $ymag_pct 1e-4 "ymag_err_pct_$label"
        near [dict get $figures phase_err_deg_$label] $phase_deg 1e-4 "phase_err_deg_$label"
    }
    near [dict get $figures resistor_ymag_err_pct] 0.3 1e-4 "resistor_ymag_err_pct"
    near [dict get $figures resistor_phase_err_deg] 0.2 1e-4 "resistor_phase_err_deg"
    near [dict get $figures cell_ymag_signed_pct] 1.2 1e-4 "cell_ymag_signed_pct"
    near [dict get $figures cell_phase_signed_deg] -0.8 1e-4 "cell_phase_signed_deg"
    near [dict get $figures cell_ymag_err_pct] 1.2 1e-4 "cell_ymag_err_pct"
    near [dict get $figures cell_phase_err_deg] 0.8 1e-4 "cell_phase_err_deg"
    near [dict get $figures series_real_ohm] 97.0 0.01 "series_real_ohm"
    near [dict get $figures compression_db] 0.05 1e-6 "compression_db"
    near [dict get $figures idd_ua] 207.5 1e-3 "idd_ua, the most of the readings"
}

test "channel_low post picks the worst resistor error in either order" {
    set figures [post_result channel_low.tcl [low_folder {{-0.4 0.05} {0.1 0.1} {0.2 -0.25}}]]
    near [dict get $figures resistor_ymag_err_pct] 0.4 1e-4 "resistor_ymag_err_pct, worst first"
    near [dict get $figures resistor_phase_err_deg] 0.25 1e-4 "resistor_phase_err_deg, worst last"
    set figures [post_result channel_low.tcl [low_folder {{0.2 -0.25} {0.1 0.1} {-0.4 0.05}}]]
    near [dict get $figures resistor_ymag_err_pct] 0.4 1e-4 "resistor_ymag_err_pct, worst last"
    near [dict get $figures resistor_phase_err_deg] 0.25 1e-4 "resistor_phase_err_deg, worst first"
    # a gain that grows with the signal reads as negative compression
    set figures [post_result channel_low.tcl [low_folder {{0 0} {0 0} {0 0}} {0 0} -0.02]]
    near [dict get $figures compression_db] -0.02 1e-6 "compression_db of an expanding gain"
}

test "channel_low post rejects swapped calibrators and bad input" {
    # 3.3 kOhm read as the 1 kOhm calibrator: the loads read far off
    set folder [low_folder {{0 0} {0 0} {0 0}}]
    file rename [file join $folder cal_1k.txt] [file join $folder swap.txt]
    file rename [file join $folder cal_3k3.txt] [file join $folder cal_1k.txt]
    file rename [file join $folder swap.txt] [file join $folder cal_3k3.txt]
    set figures [post_result channel_low.tcl $folder]
    if {[dict get $figures resistor_ymag_err_pct] < 10} {
        error "swapped calibrators read within [dict get $figures resistor_ymag_err_pct] %"
    }
    set folder [low_folder {{0 0} {0 0} {0 0}}]
    file delete [file join $folder small_1k.txt]
    post_rejects channel_low.tcl $folder "*no such file: *small_1k.txt*"
    set folder [low_folder {{0 0} {0 0} {0 0}}]
    file copy -force [file join $::cases table_text.txt] [file join $folder cell.txt]
    post_rejects channel_low.tcl $folder "*cell.txt line 3: '9.0002513e-0l' is not a number*"
    set folder [low_folder {{0 0} {0 0} {0 0}}]
    run_log $folder "op_el_mv = 0.1\nNote: Transient op started"
    post_rejects channel_low.tcl $folder "*ngspice fell back to a transient operating point*"
}
