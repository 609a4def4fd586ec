#!/usr/bin/env tclsh
# OpenROAD flow of leaquad_ctrl on sky130hd, then sign-off timing.
# Runs ORFS ($FLOW_HOME, logic/flow/config.mk) from scratch with every output
# under build/logic/orfs (WORK_HOME), then the platform's KLayout DRC (make
# drc), then OpenSTA (logic/sta.tcl) at the slow, fast and typical corners one
# at a time. Exits non-zero when a step fails, a report is missing or unread,
# OpenSTA prints an error, or an endpoint is unconstrained. Run from the
# project's root.

set root [pwd]
set work [file normalize build/logic/orfs]
set config [file normalize logic/flow/config.mk]
set design leaquad_ctrl
set results [file join $work results sky130hd $design base]
set reports [file join $work reports sky130hd $design base]
set logs [file join $work logs sky130hd $design base]
set sta_reports [file join $work sta]
source [file join $root logic flow_reports.tcl]

proc fail {message} {
    puts stderr "logic flow: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {flow_reports::read_text $path} text]} {
        fail $text
    }
    return $text
}

# A reader's error stops the flow
proc parse {args} {
    if {[catch {uplevel 1 $args} result]} {
        fail $result
    }
    return $result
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

# Routing, die and DRC
set route_violations [parse flow_reports::route_violations \
    [read_text [file join $reports 5_route_drc.rpt]] [read_text [file join $logs 5_2_route.json]]]
set die_area [parse flow_reports::json_number [read_text [file join $logs 6_report.json]] \
    finish__design__die__area]
set def [read_text [file join $results 6_final.def]]
lassign [parse flow_reports::die_size $def] die_width die_height
set cells [parse flow_reports::cell_counts [parse flow_reports::def_components $def]]
if {abs($die_width * $die_height - $die_area) > 1e-3 * $die_area} {
    fail "the DEF's die is $die_width um by $die_height um, the metrics give $die_area um2"
}
set drc_count [parse flow_reports::drc_count [read_text [file join $reports 6_drc_count.rpt]]]

# Sign-off timing, one corner a run
set required {
    slow    {setup_slack_ns setup_slack_clk_ns setup_slack_sclk_ns setup_slack_csb_ns
             recovery_slack_ns unconstrained_endpoints_slow}
    fast    {hold_slack_ns hold_slack_clk_ns hold_slack_sclk_ns hold_slack_csb_ns
             removal_slack_ns unconstrained_endpoints_fast}
    typical {cell_count flip_flop_count power_uw power_spi_busy_uw}
}
set figures {}
file mkdir $sta_reports
dict for {corner names} $required {
    set log [file join $sta_reports $corner.log]
    if {[catch {exec env LOGIC_CORNER=$corner LOGIC_RESULTS=$results LOGIC_REPORTS=$sta_reports \
                    sta -no_init -exit logic/sta.tcl >& $log} message]} {
        fail "OpenSTA at $corner failed, see $log"
    }
    lassign [parse flow_reports::sta_log [read_text $log] $corner] corner_figures notes
    parse flow_reports::require $corner_figures $names "OpenSTA at $corner"
    foreach note $notes {
        puts $note
    }
    dict for {name value} $corner_figures {
        if {[dict exists $figures $name]} {
            fail "$name is printed at two corners"
        }
        dict set figures $name $value
    }
}

# An unconstrained endpoint is timed by nothing, so its slack would be missing
# from every figure above
foreach corner {slow fast} {
    set count [dict get $figures unconstrained_endpoints_$corner]
    if {$count != 0} {
        fail "$count unconstrained endpoints at $corner, listed in [file join $sta_reports ${corner}_unconstrained.rpt]"
    }
}

# The netlist that OpenSTA times leaves out the tap and fill cells
if {[dict get $figures cell_count] != [dict get $cells standard]} {
    fail "OpenSTA counts [dict get $figures cell_count] cells, the DEF [dict get $cells standard] besides taps and fill"
}

dict for {name value} $figures {
    puts "$name = $value"
}
puts "tap_cell_count = [dict get $cells tap]"
puts "fill_cell_count = [dict get $cells fill]"
puts "die_width_um = $die_width"
puts "die_height_um = $die_height"
puts "die_area_um2 = $die_area"
puts "route_violations = $route_violations"
puts "drc_violations = $drc_count"
puts "note: drc_violations is the platform's KLayout deck (sky130hd.lydrc, make drc) on 6_final.gds"

# CPU seconds of the bench and its tools, for CI's budget
source [file join $root lib cpu.tcl]
puts [format "cpu_s = %.2f" [cpu::seconds [pid] 1]]
