#!/usr/bin/env tclsh
# Logic bench: synthesises leaquad_ctrl for sky130hd (logic/synth.tcl), runs
# the self-checking Icarus bench on the RTL and on the netlist (the kit's cell
# models, functional), and prints failures_rtl, failures_netlist and their
# check counts. Exits non-zero when a step could not run or printed no count.
# Run from the project's root; under signoff it works in $SIGNOFF_DIR.

set root [pwd]
set out [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne "" ?
               $env(SIGNOFF_DIR) : [file join build logic bench]}]
file mkdir $out build/logic

set rtl {logic/leaquad_spi.sv logic/leaquad_seq.sv logic/leaquad_ctrl.sv}
set bench {logic/tb/ctrl_monitor.sv logic/tb/ctrl_tb.sv}
set cells [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd verilog]
set netlist build/logic/leaquad_ctrl_syn.v

proc fail {message} {
    puts stderr "logic bench: $message"
    exit 1
}

# Runs a command with its output in a log; a non-zero exit stops the bench
proc step {what log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "$what failed ($message), see $log"
    }
}

# The bench's FAIL lines and its two counts
proc read_run {label log} {
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "FAIL *" $line]} {
            puts "$label: $line"
        }
    }
    foreach name {checks failures} {
        if {![regexp -line "^$name = (\\d+)\$" $text -> value]} {
            fail "$label: no '$name = N' line in $log"
        }
        dict set counts $name $value
    }
    if {[dict get $counts checks] == 0} {
        fail "$label: the bench made no check"
    }
    return $counts
}

step "synthesis" [file join $out synth.log] yosys -c logic/synth.tcl
if {![file exists $netlist]} {
    fail "synthesis wrote no $netlist"
}

step "RTL compile" [file join $out compile_rtl.log] \
    iverilog -g2012 -Wall -o [file join $out tb_rtl.vvp] -s ctrl_tb {*}$rtl {*}$bench
step "netlist compile" [file join $out compile_netlist.log] \
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -o [file join $out tb_netlist.vvp] -s ctrl_tb \
    [file join $cells primitives.v] [file join $cells sky130_fd_sc_hd.v] $netlist {*}$bench

foreach label {rtl netlist} {
    set log [file join $out sim_$label.log]
    step "$label simulation" $log vvp -n [file join $out tb_$label.vvp]
    dict set results $label [read_run $label $log]
}

foreach label {rtl netlist} {
    puts "failures_$label = [dict get $results $label failures]"
    puts "checks_$label = [dict get $results $label checks]"
}

# Cells of the netlist, from Yosys's statistics
set channel [open build/logic/synth_stat.txt]
set stat [read $channel]
close $channel
if {![regexp -line {^\s+(\d+)\s+\S+\s+cells$} $stat -> cell_count]} {
    fail "no cell count in build/logic/synth_stat.txt"
}
puts "synth_cells = $cell_count"

# CPU seconds of the bench and its tools, for CI's budget
source [file join $root lib cpu.tcl]
puts [format "cpu_s = %.2f" [cpu::seconds [pid] 1]]
