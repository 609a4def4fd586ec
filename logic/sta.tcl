# OpenSTA on the routed leaquad_ctrl, one corner a run, with a 5% derate
# (late paths 5% slower, early ones 5% faster). From the project's root:
#   LOGIC_CORNER=slow LOGIC_RESULTS=build/logic/orfs/results/sky130hd/leaquad_ctrl/base \
#   LOGIC_REPORTS=build/logic/orfs/sta sta -no_init -exit logic/sta.tcl
# The constraints are the flow's (6_final.sdc) and, at the slow and fast
# corners, the frame model of CSB.

set corner $::env(LOGIC_CORNER)
set results $::env(LOGIC_RESULTS)
set reports $::env(LOGIC_REPORTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs {
    slow    sky130_fd_sc_hd__ss_n40C_1v60.lib
    fast    sky130_fd_sc_hd__ff_n40C_1v95.lib
    typical sky130_fd_sc_hd__tt_025C_1v80.lib
}
if {![dict exists $libs $corner]} {
    puts stderr "LOGIC_CORNER is '$corner', not one of [dict keys $libs]"
    exit 1
}
file mkdir $reports

read_liberty [file join $lib_dir [dict get $libs $corner]]
read_verilog [file join $results 6_final.v]
link_design leaquad_ctrl
read_sdc [file join $results 6_final.sdc]
if {$corner ne "typical"} {
    read_sdc [file join [file dirname [info script]] flow csb_frame.sdc]
}
read_spef [file join $results 6_final.spef]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc figure {name value} {
    puts [format "%s = %.4g" $name $value]
}

# Worst slack of one path group, or of all of them
proc group_slack {delay {group ""}} {
    set options [list -path_delay $delay]
    if {$group ne ""} {
        lappend options -path_group $group
    }
    set paths [find_timing_paths {*}$options]
    if {[llength $paths] == 0} {
        puts stderr "no $delay path in group '$group'"
        exit 1
    }
    return [get_property [lindex $paths 0] slack]
}

proc write_report {name script} {
    global reports corner
    sta::redirect_file_begin [file join $reports ${corner}_$name.rpt]
    uplevel 1 $script
    sta::redirect_file_end
}

write_report checks {
    check_setup -verbose
    report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded
    report_check_types -max_slew -max_capacitance -max_fanout -violators
}

# Endpoints that no clock or constraint reaches, each listed in the report
proc unconstrained_endpoints {} {
    global reports corner
    set endpoints {}
    foreach problem [sta::check_timing_cmd 0 0 0 0 1 0 0] {
        lappend endpoints {*}[lrange $problem 1 end]
    }
    set channel [open [file join $reports ${corner}_unconstrained.rpt] w]
    foreach endpoint $endpoints {
        puts $channel $endpoint
    }
    close $channel
    figure unconstrained_endpoints_$corner [llength $endpoints]
}

switch $corner {
    slow {
        unconstrained_endpoints
        figure setup_slack_ns [worst_slack -max]
        figure setup_slack_clk_ns [group_slack max CLK]
        figure setup_slack_sclk_ns [group_slack max SCLK]
        figure setup_slack_csb_ns [group_slack max CSB]
        figure recovery_slack_ns [group_slack max asynchronous]
    }
    fast {
        unconstrained_endpoints
        figure hold_slack_ns [worst_slack -min]
        figure hold_slack_clk_ns [group_slack min CLK]
        figure hold_slack_sclk_ns [group_slack min SCLK]
        figure hold_slack_csb_ns [group_slack min CSB]
        figure removal_slack_ns [group_slack min asynchronous]
    }
    typical {
        figure cell_count [llength [get_cells *]]
        figure flip_flop_count [llength [all_registers -edge_triggered -cells]]
        # CLK at 16 MHz. Reading: the SPI clock stopped and every other input
        # still. Busy: the SPI clock at 10 MHz without end and OpenSTA's
        # default activity on the inputs.
        create_clock -name CLK -period 62.5 [get_ports CLK]
        set_propagated_clock [get_clocks CLK]
        write_report power_spi_busy { report_power }
        set busy_w [lindex [sta::design_power [sta::cmd_scene]] 3]
        delete_clock [get_clocks SCLK]
        set_power_activity -input_ports [get_ports {SCLK CSB SDI RSTB}] -activity 0
        write_report power { report_power }
        figure power_uw [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]
        figure power_spi_busy_uw [expr {$busy_w * 1e6}]
        puts "note: power_uw and power_spi_busy_uw are estimates, from OpenSTA's report_power at tt_025C_1v80 on the routed netlist and its parasitics with CLK at 16 MHz: power_uw with the SPI idle and the inputs still, power_spi_busy_uw with SCLK at 10 MHz without end and the default activity"
    }
}
