#!/usr/bin/env tclsh
# OpenROAD flow of leaquad_ctrl on sky130hd, then sign-off timing.
# Runs ORFS ($FLOW_HOME, logic/flow/config.mk) from scratch with every output
# under build/logic/orfs (WORK_HOME), then the platform's KLayout DRC (make
# drc), then OpenSTA (logic/sta.tcl) at the slow, fast and typical corners one
# at a time. Prints setup_slack_ns, hold_slack_ns, route_violations,
# drc_violations, cell_count, die_area_um2 and power_uw; exits non-zero when a step fails or
# a report is missing or unread. Run from the project's root.

set root [pwd]
set work [file normalize build/logic/orfs]
set config [file normalize logic/flow/config.mk]
set design leaquad_ctrl
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs [file join $work logs sky130hd $design base]
set sta_reports [file join $work sta]

proc fail {message} {
    puts stderr "logic flow: $message"
    exit 1
}

proc read_text {path} {
    if {![file exists $path]} {
        fail "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the OpenROAD flow scripts"
}

# ORFS from scratch; WORK_HOME keeps its logs, objects, reports and results
# out of $FLOW_HOME
file delete -force $work
file mkdir $work
cd $work
# Placement on one thread (on this small block, global placement took 20 s
# on 8 threads and 0.1 s on one), routing on every core
set cores [exec nproc]
foreach {target threads log} [list cts 1 flow_place.log finish $cores flow.log drc 1 drc.log] {
    set start [clock seconds]
    if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=$config \
                    WORK_HOME=$work NUM_CORES=$threads $target >& [file join $work $log]} message]} {
        fail "ORFS '$target' failed, see [file join $work $log]"
    }
    puts "note: ORFS $target took [expr {[clock seconds] - $start}] s on $threads threads"
}
cd $root

# Detailed routing's DRC report: one 'violation type' entry a violation
set route_report [read_text [file join $reports 5_route_drc.rpt]]
set route_violations [regexp -all -line {^\s*violation type:} $route_report]
set metrics [read_text [file join $logs 5_2_route.json]]
if {![regexp {"detailedroute__route__drc_errors":\s*(\d+)} $metrics -> route_errors]} {
    fail "no detailedroute__route__drc_errors in [file join $logs 5_2_route.json]"
}
if {$route_errors != $route_violations} {
    fail "5_route_drc.rpt lists $route_violations violations, the route metrics $route_errors"
}

# Die of the routed block, from the flow's final metrics
set final_metrics [read_text [file join $logs 6_report.json]]
if {![regexp {"finish__design__die__area":\s*([0-9.eE+-]+)} $final_metrics -> die_area]} {
    fail "no finish__design__die__area in [file join $logs 6_report.json]"
}

# KLayout DRC of the final GDS with the platform's deck
set drc_count [string trim [read_text [file join $reports 6_drc_count.rpt]]]
if {![string is integer -strict $drc_count]} {
    fail "6_drc_count.rpt holds '$drc_count', not a count"
}

# Sign-off timing, one corner a run
set figures {}
foreach corner {slow fast typical} {
    set log [file join $sta_reports $corner.log]
    file mkdir $sta_reports
    if {[catch {exec env LOGIC_CORNER=$corner LOGIC_RESULTS=$results LOGIC_REPORTS=$sta_reports \
                    sta -no_init -exit logic/sta.tcl >& $log} message]} {
        fail "OpenSTA at $corner failed, see $log"
    }
    foreach line [split [read_text $log] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "unreadable figure in $log: $line"
            }
            dict set figures $name $value
        } elseif {[string match "note: *" $line]} {
            puts $line
        } elseif {[regexp {^(Error|Warning)} $line] && ![string match "*set_input_delay*" $line]} {
            puts "note: OpenSTA at $corner: $line"
        }
    }
}
foreach name {setup_slack_ns hold_slack_ns cell_count power_uw} {
    if {![dict exists $figures $name]} {
        fail "OpenSTA printed no $name (logs in $sta_reports)"
    }
}

dict for {name value} $figures {
    puts "$name = $value"
}
puts "die_area_um2 = $die_area"
puts "route_violations = $route_violations"
puts "drc_violations = $drc_count"
puts "note: drc_violations is the platform's KLayout deck (sky130hd.lydrc, make drc) on 6_final.gds"
