# Tests of the readers of the logic flow's reports (logic/flow_reports.tcl)

source [file join $root logic flow_reports.tcl]

proc case_text {name} {
    global cases
    flow_reports::read_text [file join $cases $name]
}

test "sta_log reads a known report" {
    lassign [flow_reports::sta_log [case_text sta_slow_known.log] slow] figures notes
    same [dict keys $figures] [list unconstrained_endpoints_slow setup_slack_ns setup_slack_clk_ns \
        setup_slack_sclk_ns setup_slack_csb_ns recovery_slack_ns] "figures"
    near [dict get $figures setup_slack_clk_ns] 22.83 1e-9 "setup_slack_clk_ns"
    near [dict get $figures setup_slack_sclk_ns] 9.014 1e-9 "setup_slack_sclk_ns"
    same [dict get $figures unconstrained_endpoints_slow] 0 "unconstrained_endpoints_slow"
    same [llength $notes] 2 "notes"
    if {![string match "note: OpenSTA at slow: Warning: leaquad_ctrl.sdc line 31,*" [lindex $notes 0]]} {
        error "the warning became '[lindex $notes 0]'"
    }
    flow_reports::require $figures {setup_slack_ns setup_slack_clk_ns} "OpenSTA at slow"
}

test "sta_log fails on an error line" {
    fails {flow_reports::sta_log [case_text sta_slow_error.log] slow} \
        "OpenSTA at slow: Error: 6_final.spef line 1204, net _071_ not found."
    fails {flow_reports::sta_log [case_text sta_slow_bracket_error.log] slow} \
        "OpenSTA at slow: \\\[ERROR STA-0351\\\] read_spef:*"
    fails {flow_reports::sta_log "[case_text sta_slow_known.log]Error 340: csb_frame.sdc line 1, cannot open.\n" slow} \
        "OpenSTA at slow: Error 340: csb_frame.sdc line 1, cannot open."
}

test "sta_log fails on a garbled, repeated or missing figure" {
    fails {flow_reports::sta_log [case_text sta_slow_garbled.log] slow} \
        "unreadable figure from OpenSTA at slow: setup_slack_sclk_ns = 9.O14"
    fails {flow_reports::sta_log "[case_text sta_slow_known.log]setup_slack_ns = 1.0\n" slow} \
        "OpenSTA at slow printed setup_slack_ns twice"
    fails {flow_reports::sta_log [case_text sta_slow_empty.log] slow} "OpenSTA at slow printed no figure"
    lassign [flow_reports::sta_log [case_text sta_slow_missing.log] slow] figures
    fails {flow_reports::require $figures {setup_slack_ns setup_slack_clk_ns} "OpenSTA at slow"} \
        "OpenSTA at slow printed no setup_slack_clk_ns"
}

test "die_size and cell counts of a known DEF" {
    set def [case_text final_known.def]
    lassign [flow_reports::die_size $def] width height
    near $width 98.595 1e-9 "width"
    near $height 60.72 1e-9 "height"
    set counts [flow_reports::cell_counts [flow_reports::def_components $def]]
    same [dict get $counts standard] 2 "standard cells"
    same [dict get $counts tap] 2 "tap cells"
    same [dict get $counts fill] 3 "fill and decap cells"
}

test "the DEF readers fail on a missing or short section" {
    fails {flow_reports::def_components [case_text final_no_components.def]} "the DEF has no COMPONENTS section"
    fails {flow_reports::def_components [case_text final_short_components.def]} \
        "the DEF declares 8 components and lists 7"
    fails {flow_reports::die_size [case_text final_no_diearea.def]} "the DEF has no rectangular DIEAREA"
    fails {flow_reports::die_size "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 0 5000 ) ;\n"} \
        "the DEF's DIEAREA is empty"
}

test "route_violations counts the report's entries against the metrics" {
    same [flow_reports::route_violations [case_text route_drc_known.rpt] [case_text route_metrics_known.json]] 2 \
        "violations"
    same [flow_reports::route_violations "" [case_text route_metrics_zero.json]] 0 "no violation"
    fails {flow_reports::route_violations "" [case_text route_metrics_known.json]} \
        "the routing report lists 0 violations, the route metrics 2"
    fails {flow_reports::route_violations [case_text route_drc_known.rpt] [case_text route_metrics_missing.json]} \
        "no number under detailedroute__route__drc_errors in the metrics"
}

test "drc_count takes a count and nothing else" {
    same [flow_reports::drc_count "0\n"] 0 "count"
    same [flow_reports::drc_count "  3 "] 3 "count with blanks"
    fails {flow_reports::drc_count ""} "the DRC count file holds '', not a count"
    fails {flow_reports::drc_count "3 violations"} "the DRC count file holds '3 violations', not a count"
    fails {flow_reports::drc_count "-1"} "the DRC count file holds '-1', not a count"
}

test "read_text fails on a missing report" {
    fails {flow_reports::read_text [file join $cases no_such_report.rpt]} "missing report *no_such_report.rpt"
}
