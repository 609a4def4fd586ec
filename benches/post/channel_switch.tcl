# Settling of V_X and V_Y after an SPI write moves the channel from WE0 to WE5
source [file join [file dirname [file normalize [info script]]] common.tcl]

# The second frame ends in the LO cycle that starts at 39 us, which the count includes
set change 29e-6
set change_cycle 29

post::check_log
set table [post::table switch]
set time [post::column $table switch time]
post::figure switch_settle_cycles [post::settling switch $change]

# Mean of whole-cycle averages FIRST to LAST (indices from the record's start)
proc window_mean {averages first last} {
    if {[llength $averages] <= $last} {
        error "switch.txt holds [llength $averages] whole LO cycles, fewer than [expr {$last + 1}]"
    }
    set sum 0.0
    foreach value [lrange $averages $first $last] {
        set sum [expr {$sum + $value}]
    }
    expr {$sum / ($last - $first + 1)}
}

# The five cycles before the write read the 10 kOhm on WE0 and the last five the
# test load on WE5. Their ratio, against that of the two loads, shows that the
# multiplexer moved.
set magnitudes {}
foreach window {before after} {
    set pair {}
    foreach signal {vx vy} {
        set averages [measure::cycle_averages $time [post::column $table switch $signal] $post::lo_period 0]
        if {$window eq "before"} {
            lappend pair [window_mean $averages [expr {$change_cycle - 5}] [expr {$change_cycle - 1}]]
        } else {
            lappend pair [window_mean $averages [expr {[llength $averages] - 5}] [expr {[llength $averages] - 1}]]
        }
    }
    lappend magnitudes [measure::cabs $pair]
}
set ratio [expr {[lindex $magnitudes 1] / [lindex $magnitudes 0]}]
lassign [measure::admittance_of [measure::impedance_series_rc 10e3 22e-12 1e6]] load_ymag
set expected [expr {$load_ymag * 10e3}]
post::figure switch_ratio $ratio
if {abs($ratio / $expected - 1.0) > 0.1} {
    error "the reading after the write is [format %.3f $ratio] of the one before, not near [format %.3f $expected]: the channel did not move to WE5"
}
