# Settling of V_X and V_Y after an SPI write moves the channel from WE5 to the Randles cell on WE2
source [file join [file dirname [file normalize [info script]]] common.tcl]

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

# Whole LO cycles from the one in which the old switch opened
set first_cycle [expr {int(floor($open / $period + 1e-9))}]
set start [expr {$first_cycle * $period}]
set xs [measure::cycle_averages $time [post::column $table switch vx] $period $start]
set ys [measure::cycle_averages $time [post::column $table switch vy] $period $start]
post::figure switch_cycles_recorded [llength $xs]
if {[llength $xs] < $min_cycles} {
    error "the record holds [llength $xs] whole LO cycles after the change, fewer than $min_cycles"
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
