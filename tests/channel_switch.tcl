# Tests of the channel and range changes: select edges, settling against a
# steady reading, and the channel_switch post script on synthetic run folders.
# Sourced by tests/run.tcl after tests/post_scripts.tcl, whose helpers it uses.

# Select edges

# Two select lines: old high from 5.4 us until old_open, new high from new_close
proc select_lines {times old_open new_close {high 1.8}} {
    set old {}
    set new {}
    foreach t $times {
        lappend old [expr {$t > 5.4e-6 && $t < $old_open ? $high : 0.0}]
        lappend new [expr {$t > $new_close ? $high : 0.0}]
    }
    list $old $new
}

test "select_change finds the opening and the closing" {
    set times [jittered_times 0 30e-6 4e-9 41]
    lassign [select_lines $times 20.2e-6 20.45e-6] old new
    lassign [measure::select_change $times $old $new] open close
    near $open 20.2e-6 5e-9 "opening"
    near $close 20.45e-6 5e-9 "closing"

    # a line at 1.7 V is read at its own half swing
    lassign [select_lines $times 12.3e-6 13.0e-6 1.7] old new
    lassign [measure::select_change $times $old $new] open close
    near $open 12.3e-6 5e-9 "opening at 1.7 V"
    near $close 13.0e-6 5e-9 "closing at 1.7 V"
}

test "select_change gives the edges in the order they happen" {
    # a make before the break is returned as it is, for the caller to reject
    set times [jittered_times 0 30e-6 4e-9 42]
    lassign [select_lines $times 20.4e-6 20.1e-6] old new
    lassign [measure::select_change $times $old $new] open close
    near [expr {$close - $open}] -0.3e-6 1e-8 "gap"
}

test "select_change rejects missing or extra edges" {
    set times [jittered_times 0 30e-6 4e-9 43]
    lassign [select_lines $times 20.2e-6 20.45e-6] old new
    set flat [lrepeat [llength $times] 0.0]
    fails {measure::select_change $times $flat $new} "the old select line never switches*"
    fails {measure::select_change $times $old $flat} "the new select line never switches*"
    lassign [select_lines $times 40e-6 20.45e-6] stays new
    fails {measure::select_change $times $stays $new} "the old select line falls 0 times, expected once"
    set bounce [sample $times {$t > 5.4e-6 && $t < 20.2e-6 || $t > 25e-6 ? 1.8 : 0.0}]
    fails {measure::select_change $times $bounce $new} "the old switch closes again at *"
    set reopen [sample $times {$t > 20.45e-6 && $t < 26e-6 ? 1.8 : 0.0}]
    fails {measure::select_change $times $old $reopen} "the new switch opens at *"
    set twice [sample $times {$t > 20.45e-6 && $t < 21e-6 || $t > 22e-6 ? 1.8 : 0.0}]
    fails {measure::select_change $times $old $twice} "the new switch opens at *"
}

# Settling against a final value read apart

test "settle_cycles_to waits for the slower output, in either order" {
    # 1 - exp(-(k + 1)/tau) against a final value of 1: X is inside 0.005 sqrt(2)
    # from cycle 50, Y from cycle 100
    lassign [settling_record 250 10.0 20.0] xs ys
    same [measure::settle_cycles_to $xs $ys {1.0 1.0}] 100 "settled cycle"
    same [measure::settle_cycles_to $ys $xs {1.0 1.0}] 100 "settled cycle with X and Y exchanged"
    same [measure::settle_cycles_to $xs $xs {1.0 1.0}] 50 "settled cycle of X alone"
}

test "settle_cycles_to counts a tail that the record's own end hides" {
    # 1.5 % decaying over 60 cycles is still 0.26 % off at the end of 110 cycles:
    # the last five cycles as the final value hide most of it
    set xs {}
    set ys {}
    for {set k 0} {$k < 110} {incr k} {
        lappend xs [expr {1.0 + 0.015 * exp(-($k + 1.0) / 60.0)}]
        lappend ys 0.0
    }
    set expected [expr {int(ceil(60.0 * log(0.015 / 0.005) - 1.0)) + 1}]
    same [measure::settle_cycles_to $xs $ys {1.0 0.0}] $expected "against the steady value"
    if {[measure::settle_cycles $xs $ys] >= $expected - 20} {
        error "the record's own end should hide the tail, the test needs a longer one"
    }
}

test "settle_cycles_to rejects a record that ends outside the band" {
    set xs [lrepeat 120 1.0]
    set ys [lrepeat 120 0.0]
    same [measure::settle_cycles_to $xs $ys {1.0 0.0}] 1 "settled from the start"
    lset xs end 1.006
    fails {measure::settle_cycles_to $xs $ys {1.0 0.0}} "still outside the band in the last of 120 cycles, not settled"
    lset xs end 1.004
    lset xs end-1 1.006
    same [measure::settle_cycles_to $xs $ys {1.0 0.0}] 120 "inside in the last cycle alone"
}

test "settle_cycles_to rejects bad input" {
    set xs [lrepeat 10 1.0]
    fails {measure::settle_cycles_to $xs [lrange $xs 1 end] {1 0}} "X has 10 averages, Y has 9"
    fails {measure::settle_cycles_to $xs $xs {1}} "final value must be a pair of numbers, got '1'"
    fails {measure::settle_cycles_to $xs $xs {0 0}} "the final value is zero*"
    fails {measure::settle_cycles_to $xs $xs {1 x}} "final value is not a number: 'x'"
    fails {measure::settle_cycles_to {} {} {1 0}} "no averages to settle"
    fails {measure::settle_cycles_to $xs $xs {1 0} 0} "tolerance must be positive, got 0"
}

# The channel_switch post

# Readings of the test load on WE5 and of the Randles cell on WE2 at G = 25 kV/A
# and a channel phase of 12 deg, with a small offset
set switch_offset {0.0007 -0.0004}
set switch_before [reading_value $switch_offset 25e3 \
    [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 1e6]] 12]
set switch_after [reading_value $switch_offset 25e3 \
    [measure::admittance_of [measure::impedance_randles 10e3 1000e-12 10e9 1e6]] 12]
# the same cell in the low range, at a tenth of the gain and 3 deg more phase
set switch_low [reading_value $switch_offset 2.5e3 \
    [measure::admittance_of [measure::impedance_randles 10e3 1000e-12 10e9 1e6]] 15]

# V_X and V_Y of a change: the old reading until the old switch opens, then an
# exponential to the new one with time constant tau, and a slower tail
# {amplitude tau_tail} as a share of the new reading; the 2 f_LO ripple on top.
# The select lines switch at old_open and new_close. From the range line's
# edge the outputs move the same way to the low range's reading with range_tau.
proc switch_value {t before after old_open tau tail low range_edge range_tau} {
    lassign $tail share tau_tail
    if {$t < $old_open} {
        return $before
    }
    set decay [expr {exp(-($t - $old_open) / $tau)}]
    set slow [expr {$share * exp(-($t - $old_open) / $tau_tail)}]
    set value [lmap b $before a $after {expr {$a + ($b - $a) * $decay + $a * $slow}}]
    if {$t < $range_edge} {
        return $value
    }
    set decay [expr {exp(-($t - $range_edge) / $range_tau)}]
    lmap v $value l $low {expr {$l + ($v - $l) * $decay}}
}

proc write_switch_run {folder args} {
    global switch_before switch_after switch_low
    set options [dict merge [dict create before $switch_before after $switch_after steady $switch_after \
        open 20.17e-6 close 20.42e-6 tau 3e-6 tail {0 1e-6} low $switch_low steady_low $switch_low \
        range 131.2e-6 range_tau 4e-6 range_fall 0 stop 243e-6] $args]
    dict with options {}
    set channel [open [file join $folder switch.txt] w]
    puts $channel "time vx vy sw_old sw_new range_line"
    set step 20e-9
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        lassign [switch_value $t $before $after $open $tau $tail $low $range $range_tau] x y
        set ripple [expr {0.01 * sin(2.0 * $::pi * 2e6 * $t)}]
        set old [expr {$t > 5.4e-6 && $t < $open ? 1.8 : 0.0}]
        set new [expr {$t > $close ? 1.8 : 0.0}]
        set range_line [expr {$t > $range && ($range_fall == 0 || $t < $range * $range_fall) ? 1.8 : 0.0}]
        puts $channel [format "%.12e %.12e %.12e %g %g %g" $t [expr {$x + $ripple}] [expr {$y - $ripple}] \
            $old $new $range_line]
    }
    close $channel
    write_reading $folder steady.txt $steady $steady 0 172e-6
    write_reading $folder steady_low.txt $steady_low $steady_low 0 204e-6
    foreach log {steady.log switch.log} {
        set channel [open [file join $folder $log] w]
        puts $channel "op_el_mv = 0.1"
        close $channel
    }
    return $folder
}

# Whole-cycle averages of switch_value from the LO cycle holding the opening,
# integrated in closed form, and the count against the steady reading
proc switch_expected {open tau {tail {0 1e-6}} {cycles 111}} {
    global switch_before switch_after
    lassign $tail share tau_tail
    set start [expr {floor($open / 1e-6) * 1e-6}]
    set band [expr {0.005 * [measure::cabs $switch_after]}]
    set settled 0
    for {set k 0} {$k < $cycles} {incr k} {
        set a [expr {max($start + $k * 1e-6, $open)}]
        set b [expr {$start + ($k + 1) * 1e-6}]
        set fast [expr {$tau * (exp(-($a - $open) / $tau) - exp(-($b - $open) / $tau)) / 1e-6}]
        set slow [expr {$tau_tail * (exp(-($a - $open) / $tau_tail) - exp(-($b - $open) / $tau_tail)) / 1e-6}]
        set held [expr {($a - $start - $k * 1e-6) / 1e-6}]
        foreach before $switch_before after $switch_after {
            set average [expr {$held * $before + (1.0 - $held) * $after \
                + ($before - $after) * $fast + $after * $share * $slow}]
            if {abs($average - $after) > $band} {
                set settled [expr {$k + 1}]
            }
        }
    }
    expr {$settled + 1}
}

test "channel_switch post counts a known settling from the switch edges" {
    set folder [write_switch_run [scratch_folder]]
    set figures [post_result channel_switch.tcl $folder]
    set expected [switch_expected 20.17e-6 3e-6]
    same [dict get $figures switch_settle_cycles] $expected "switch_settle_cycles"
    near [dict get $figures switch_open_us] 20.17 0.01 "switch_open_us"
    near [dict get $figures switch_close_us] 20.42 0.01 "switch_close_us"
    near [dict get $figures switch_gap_ns] 250 10 "switch_gap_ns"
    same [dict get $figures switch_cycles_recorded] 111 "switch_cycles_recorded"
    lassign [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 1e6]] test_ymag
    lassign [measure::admittance_of [measure::impedance_randles 10e3 1000e-12 10e9 1e6]] randles_ymag
    # the offset is not taken off, so the ratio of the readings is a little off the loads'
    near [dict get $figures switch_ratio] [expr {[measure::cabs $switch_after] / [measure::cabs $switch_before]}] \
        1e-3 "switch_ratio"
    near [dict get $figures switch_ratio] [expr {$randles_ymag / $test_ymag}] 0.02 "switch_ratio against the loads"
}

test "channel_switch post counts from the edges, wherever they are" {
    set folder [write_switch_run [scratch_folder] open 17.63e-6 close 17.88e-6]
    set figures [post_result channel_switch.tcl $folder]
    same [dict get $figures switch_settle_cycles] [switch_expected 17.63e-6 3e-6 {0 1e-6} 114] \
        "switch_settle_cycles"
    same [dict get $figures switch_cycles_recorded] 114 "switch_cycles_recorded"
}

test "channel_switch post counts twice the cycles at twice the time constant" {
    set folder [write_switch_run [scratch_folder] tau 6e-6]
    set figures [post_result channel_switch.tcl $folder]
    set expected [switch_expected 20.17e-6 6e-6]
    same [dict get $figures switch_settle_cycles] $expected "switch_settle_cycles"
    if {$expected < 2 * [switch_expected 20.17e-6 3e-6] - 3} {
        error "twice the time constant must take about twice the cycles"
    }
}

test "channel_switch post counts a tail that five cycles of the record would hide" {
    # 1.5 % of the new reading decaying over 60 us: about 67 cycles
    set folder [write_switch_run [scratch_folder] tail {0.015 60e-6}]
    set figures [post_result channel_switch.tcl $folder]
    set expected [switch_expected 20.17e-6 3e-6 {0.015 60e-6}]
    same [dict get $figures switch_settle_cycles] $expected "switch_settle_cycles"
    if {$expected < 60} {
        error "the tail should take more than 60 cycles, not $expected"
    }
}

test "channel_switch post rejects a tail that has not settled by the record's end" {
    set folder [write_switch_run [scratch_folder] tail {0.05 60e-6}]
    post_rejects channel_switch.tcl $folder "*still outside the band in the last of 111 cycles*"
}

test "channel_switch post rejects a missing edge" {
    set folder [write_switch_run [scratch_folder] close 300e-6]
    post_rejects channel_switch.tcl $folder "*the new select line never switches*"
    set folder [write_switch_run [scratch_folder] open 300e-6]
    post_rejects channel_switch.tcl $folder "*the old select line falls 0 times, expected once*"
}

test "channel_switch post rejects a short gap" {
    set folder [write_switch_run [scratch_folder] close 20.27e-6]
    post_rejects channel_switch.tcl $folder "*closed 100.0 ns after the old one opened, under two CLK periods (125 ns)*"
    set folder [write_switch_run [scratch_folder] close 20.07e-6]
    post_rejects channel_switch.tcl $folder "*closed -100.0 ns after the old one opened*"
    set figures [post_result channel_switch.tcl [write_switch_run [scratch_folder] close 20.30e-6]]
    near [dict get $figures switch_gap_ns] 130 10 "switch_gap_ns just over two CLK periods"
}

test "channel_switch post rejects a record shorter than 110 cycles after the change" {
    set folder [write_switch_run [scratch_folder] range 129.5e-6]
    post_rejects channel_switch.tcl $folder "*109 whole LO cycles between the channel change and the range change, fewer than 110*"
}

test "channel_switch post rejects a channel that did not move" {
    set folder [write_switch_run [scratch_folder] after $switch_before steady $switch_before]
    post_rejects channel_switch.tcl $folder "*the channel did not move to WE2*"
}

test "channel_switch post rejects a missing or garbled record" {
    set folder [write_switch_run [scratch_folder]]
    file delete [file join $folder steady.txt]
    post_rejects channel_switch.tcl $folder "*steady.txt*"
    set folder [write_switch_run [scratch_folder]]
    file delete [file join $folder steady_low.txt]
    post_rejects channel_switch.tcl $folder "*steady_low.txt*"
    set folder [write_switch_run [scratch_folder]]
    file delete [file join $folder switch.txt]
    post_rejects channel_switch.tcl $folder "*switch.txt*"
    set folder [write_switch_run [scratch_folder]]
    set channel [open [file join $folder switch.txt] a]
    puts $channel "2.431e-4 0.05 x 0 1.8 1.8"
    close $channel
    post_rejects channel_switch.tcl $folder "*switch.txt line * 'x' is not a number*"
    foreach log {steady.log switch.log} {
        set folder [write_switch_run [scratch_folder]]
        set channel [open [file join $folder $log] w]
        puts $channel "op_el_mv = 0.1\nNote: Transient op started"
        close $channel
        post_rejects channel_switch.tcl $folder "*transient operating point*"
        set folder [write_switch_run [scratch_folder]]
        file delete [file join $folder $log]
        post_rejects channel_switch.tcl $folder "*no ngspice log*$log*"
        set folder [write_switch_run [scratch_folder]]
        set channel [open [file join $folder $log] w]
        puts $channel "no proof here"
        close $channel
        post_rejects channel_switch.tcl $folder "*$log holds no operating-point proof*"
    }
}

# The range change

# Whole-cycle averages from the LO cycle holding the range edge, of an
# exponential from the high range's reading to the low range's, and the count
proc range_expected {edge tau {cycles 112}} {
    global switch_after switch_low
    set start [expr {floor($edge / 1e-6) * 1e-6}]
    set band [expr {0.005 * [measure::cabs $switch_low]}]
    set settled 0
    for {set k 0} {$k < $cycles} {incr k} {
        set a [expr {max($start + $k * 1e-6, $edge)}]
        set b [expr {$start + ($k + 1) * 1e-6}]
        set fast [expr {$tau * (exp(-($a - $edge) / $tau) - exp(-($b - $edge) / $tau)) / 1e-6}]
        set held [expr {($a - $start - $k * 1e-6) / 1e-6}]
        foreach before $switch_after low $switch_low {
            set average [expr {$held * $before + (1.0 - $held) * $low + ($before - $low) * $fast}]
            if {abs($average - $low) > $band} {
                set settled [expr {$k + 1}]
            }
        }
    }
    expr {$settled + 1}
}

test "channel_switch post counts a known range settling from the range edge" {
    set figures [post_result channel_switch.tcl [write_switch_run [scratch_folder]]]
    same [dict get $figures range_settle_cycles] [range_expected 131.2e-6 4e-6] "range_settle_cycles"
    near [dict get $figures range_change_us] 131.2 0.02 "range_change_us"
    same [dict get $figures range_cycles_recorded] 112 "range_cycles_recorded"
    near [dict get $figures range_ratio] [expr {[measure::cabs $switch_low] / [measure::cabs $switch_after]}] \
        2e-3 "range_ratio"

    # twice the time constant takes about twice the cycles, wherever the edge is
    set figures [post_result channel_switch.tcl [write_switch_run [scratch_folder] range 133.6e-6 range_tau 8e-6 \
        stop 246e-6]]
    set expected [range_expected 133.6e-6 8e-6]
    same [dict get $figures range_settle_cycles] $expected "range_settle_cycles at 8 us"
    if {$expected < 2 * [range_expected 131.2e-6 4e-6] - 3} {
        error "twice the time constant must take about twice the cycles"
    }
}

test "channel_switch post rejects a range line that never rose, fell again or came too late" {
    set folder [write_switch_run [scratch_folder] range 300e-6]
    post_rejects channel_switch.tcl $folder "*the range line never rose*"
    set folder [write_switch_run [scratch_folder] range_fall 1.5]
    post_rejects channel_switch.tcl $folder "*the range line must rise once and never fall*"
    set folder [write_switch_run [scratch_folder] stop 240e-6]
    post_rejects channel_switch.tcl $folder "*109 whole LO cycles after the range change, fewer than 110*"
    set folder [write_switch_run [scratch_folder] range 20.3e-6]
    post_rejects channel_switch.tcl $folder "*the range changed before the new switch closed*"
}

test "channel_switch post rejects a range that did not change" {
    set folder [write_switch_run [scratch_folder] low $switch_after steady_low $switch_after]
    post_rejects channel_switch.tcl $folder "*the range did not change*"
}

test "channel_switch post without the range change counts the channel change alone" {
    set folder [write_switch_run [scratch_folder] range 300e-6 stop 131e-6]
    file delete [file join $folder steady_low.txt]
    lassign [run_post_args channel_switch.tcl $folder --no-range] code figures output
    if {$code != 0} {
        error "channel_switch.tcl --no-range failed: $output"
    }
    same [dict get $figures switch_settle_cycles] [switch_expected 20.17e-6 3e-6] "switch_settle_cycles"
    same [dict get $figures switch_cycles_recorded] 111 "switch_cycles_recorded"
    if {[dict exists $figures range_settle_cycles]} {
        error "a record without the range change printed range_settle_cycles"
    }
    # a range edge inside such a record, and an unknown option
    set folder [write_switch_run [scratch_folder] stop 243e-6]
    lassign [run_post_args channel_switch.tcl $folder --no-range] code figures output
    if {$code == 0 || ![string match "*the range line rose in a record that should stop before*" $output]} {
        error "--no-range took a record with a range change: $output"
    }
    lassign [run_post_args channel_switch.tcl $folder --range] code figures output
    if {$code == 0 || ![string match "*usage: channel_switch.tcl ?--no-range?*" $output]} {
        error "an unknown option was taken: $output"
    }
}
