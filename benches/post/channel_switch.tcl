# Settling of V_X and V_Y after SPI writes move the channel from WE5 to the Randles cell on WE2, then to the low range
source [file join [file dirname [file normalize [info script]]] common.tcl]

# --no-range: the record stops before the range change
if {$argv ni {{} --no-range}} {
    error "usage: channel_switch.tcl ?--no-range?"
}
set with_range [expr {$argv ne "--no-range"}]

# Two periods of the 16 MHz CLK that the reader gives the logic in the bench
set min_gap 125e-9
set min_cycles 110

post::check_log op_el_mv steady.log
post::check_log op_el_mv switch.log
set table [post::table switch]
set time [post::column $table switch time]
set period $post::lo_period

# The change, from the select lines in the record
lassign [measure::select_change $time [post::column $table switch sw_old] [post::column $table switch sw_new]] \
    open close
set gap [expr {$close - $open}]
post::figure switch_open_us [expr {$open * 1e6}]
post::figure switch_close_us [expr {$close * 1e6}]
post::figure switch_gap_ns [expr {$gap * 1e9}]
if {$gap < $min_gap} {
    error "the new switch closed [format %.1f [expr {$gap * 1e9}]] ns after the old one opened, under two CLK periods ([format %.0f [expr {$min_gap * 1e9}]] ns)"
}

if {$with_range} {
    # The range change, from the range line in the record
    set range_line [post::column $table switch range_line]
    set range_high [tcl::mathfunc::max {*}$range_line]
    if {$range_high < 1.0} {
        error "the range line never rose (at most [format %.3f $range_high] V)"
    }
    set range_edges [measure::crossings $time $range_line [expr {$range_high / 2.0}]]
    if {[llength $range_edges] != 1 || [lindex $range_edges 0 1] != 1} {
        error "the range line must rise once and never fall, but crosses half its swing [llength $range_edges] times"
    }
    set range_time [lindex $range_edges 0 0]
    post::figure range_change_us [expr {$range_time * 1e6}]
    if {$range_time <= $close} {
        error "the range changed before the new switch closed"
    }
} elseif {[tcl::mathfunc::max {*}[post::column $table switch range_line]] > 0.9} {
    error "the range line rose in a record that should stop before the range change"
}

# Whole LO cycles from the one in which the old switch opened, up to the one
# in which the range changed
set first_cycle [expr {int(floor($open / $period + 1e-9))}]
set start [expr {$first_cycle * $period}]
set xs [measure::cycle_averages $time [post::column $table switch vx] $period $start]
set ys [measure::cycle_averages $time [post::column $table switch vy] $period $start]
if {$with_range} {
    set range_cycle [expr {int(floor($range_time / $period + 1e-9))}]
    set xs [lrange $xs 0 [expr {$range_cycle - $first_cycle - 1}]]
    set ys [lrange $ys 0 [expr {$range_cycle - $first_cycle - 1}]]
}
post::figure switch_cycles_recorded [llength $xs]
if {[llength $xs] < $min_cycles} {
    error "the record holds [llength $xs] whole LO cycles [expr {$with_range ? {between the channel change and the range change} : {after the change}}], fewer than $min_cycles"
}

# Counted against the steady reading of the new load, not the record's own end
set steady [post::pair [post::reading steady]]
post::figure switch_settle_cycles [measure::settle_cycles_to $xs $ys $steady]

# The five cycles before the change read the test load on WE5 and the last five
# the Randles cell on WE2. Their ratio, against that of the two loads, shows
# that the multiplexer moved.
if {$first_cycle < 5} {
    error "the change comes in LO cycle $first_cycle, before five cycles of the old load"
}
set before_x [measure::cycle_averages $time [post::column $table switch vx] $period 0]
set before_y [measure::cycle_averages $time [post::column $table switch vy] $period 0]
proc mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}
set before [list [mean [lrange $before_x $first_cycle-5 $first_cycle-1]] \
    [mean [lrange $before_y $first_cycle-5 $first_cycle-1]]]
set after [list [mean [lrange $xs end-4 end]] [mean [lrange $ys end-4 end]]]
set ratio [expr {[measure::cabs $after] / [measure::cabs $before]}]
lassign [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 1e6]] test_ymag
lassign [measure::admittance_of [measure::impedance_randles 10e3 1000e-12 10e9 1e6]] randles_ymag
set expected [expr {$randles_ymag / $test_ymag}]
post::figure switch_ratio $ratio
if {abs($ratio / $expected - 1.0) > 0.1} {
    error "the reading after the write is [format %.3f $ratio] of the one before, not near [format %.3f $expected]: the channel did not move to WE2"
}

if {!$with_range} {
    exit 0
}

# The range change, counted as the channel change is, against the low range's
# steady reading from the cycle in which the range line rose
set range_start [expr {$range_cycle * $period}]
set range_xs [measure::cycle_averages $time [post::column $table switch vx] $period $range_start]
set range_ys [measure::cycle_averages $time [post::column $table switch vy] $period $range_start]
post::figure range_cycles_recorded [llength $range_xs]
if {[llength $range_xs] < $min_cycles} {
    error "the record holds [llength $range_xs] whole LO cycles after the range change, fewer than $min_cycles"
}
set steady_low [post::pair [post::reading steady_low]]
post::figure range_settle_cycles [measure::settle_cycles_to $range_xs $range_ys $steady_low]

# The low range reads about a tenth of the high range: the five cycles before
# the range change against the last five
set before_range [list [mean [lrange $xs end-4 end]] [mean [lrange $ys end-4 end]]]
set after_range [list [mean [lrange $range_xs end-4 end]] [mean [lrange $range_ys end-4 end]]]
set range_ratio [expr {[measure::cabs $after_range] / [measure::cabs $before_range]}]
post::figure range_ratio $range_ratio
if {$range_ratio < 0.05 || $range_ratio > 0.2} {
    error "the reading after the range write is [format %.3f $range_ratio] of the one before, not near 0.1: the range did not change"
}
