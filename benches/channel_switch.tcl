#!/usr/bin/env tclsh
# channel_switch bench: C_DL's parked level and the steady reading, then the change through the logic

source [file join [file dirname [file normalize [info script]]] .. model extract.tcl]
source [file join [file dirname [file normalize [info script]]] .. lib cpu.tcl]

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this through signoff"
    }
    return $env($name)
}

set folder [environment SIGNOFF_DIR]
set header [environment SIGNOFF_HEADER]
set netlist [environment SIGNOFF_NETLIST]
set corner [environment SIGNOFF_CORNER]

# The range change doubles the deck's length, so CI's CPU budget allows it at
# the typical corner only; elsewhere the record stops before the third frame
# has any effect.
set range_change [expr {$corner eq "tt_1v80_27C"}]

# Runs one deck in the run's folder. Its log goes to stdout as well, where
# signoff reads it for ngspice's errors as it does for a deck of its own.
proc run_deck {name text} {
    global folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    set start [cpu::seconds [pid] 1]
    set status [catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $name.sp >& $log}]
    set output [measure::read_text $log]
    puts $output
    puts [format "cpu_%s_s = %.1f" $name [expr {[cpu::seconds [pid] 1] - $start}]]
    if {$status} {
        error "ngspice failed on $name.sp, see $log"
    }
    return $output
}

# The loads without the logic; the low range's steady reading only where the
# record reaches the range change
set text [model::deck benches/channel_switch_steady.sp $header $netlist]
if {!$range_change} {
    if {![string match "*set low_steady = 1*" $text]} {
        error "benches/channel_switch_steady.sp no longer sets low_steady = 1"
    }
    set text [string map {"set low_steady = 1" "set low_steady = 0"} $text]
}
set log [run_deck steady $text]
set parked_v [measure::printed_value $log parked_interface_v]
set cdl_parked_mv [measure::printed_value $log cdl_parked_mv]

# libvvp runs its design once in a process, so the change is a deck of its
# own and its operating point can't come first in it. The parked level comes
# from the deck above instead. C_DL starts 10 mV further from the 0 V that it
# takes once selected, the worse of the two directions.
set step [expr {$cdl_parked_mv < 0 ? -0.01 : 0.01}]
set text [model::deck benches/channel_switch.sp $header $netlist \
    [list randles_ic [format %.9g [expr {$parked_v + $step}]]]]
if {!$range_change} {
    if {![string match "*set switch_stop = 244u*" $text]} {
        error "benches/channel_switch.sp no longer sets switch_stop = 244u"
    }
    set text [string map {"set switch_stop = 244u" "set switch_stop = 131u"} $text]
}
set log [run_deck switch [string map [list {$ROOT} $model::root] $text]]
set offset_mv [expr {[measure::printed_value $log cdl_start_mv] - $cdl_parked_mv}]
puts [format "cdl_start_offset_mv = %.6g" $offset_mv]
if {abs(abs($offset_mv) - 10.0) > 0.1} {
    error "C_DL started [format %.3f $offset_mv] mV from its parked level, not 10 mV"
}

# Figures
set status [catch {exec env SIGNOFF_DIR=$folder [info nameofexecutable] \
    [file join $model::root benches post channel_switch.tcl] {*}[expr {$range_change ? {} : {--no-range}}] \
    2>@1} output]
puts $output
if {$status} {
    error "the channel_switch post failed"
}
puts [format "cpu_s = %.2f" [cpu::seconds [pid] 1]]
