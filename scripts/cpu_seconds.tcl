#!/usr/bin/env tclsh
# Prints cpu_s, the user and system seconds of the ngspice run whose shell
# command calls this script, for CI's time budget
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cpu.tcl]

if {[catch {puts [format "cpu_s = %.2f" [cpu::seconds [cpu::ancestor [pid] ngspice]]]} message]} {
    puts stderr "cpu_seconds: $message"
    exit 1
}
