#!/usr/bin/env tclsh
# CPU time of each bench of a signoff run, from the cpu_s figure of every run's log
#   tclsh scripts/cpu_report.tcl build/signoff/leaquad [build/signoff/tia_core ...]
source [file join [file dirname [file dirname [file normalize [info script]]]] lib cpu.tcl]

if {$argc == 0} {
    puts stderr "usage: tclsh scripts/cpu_report.tcl SIGNOFF_FOLDER ..."
    exit 2
}
set status 0
set total 0.0
foreach folder $argv {
    if {[catch {cpu::bench_seconds $folder} benches]} {
        puts stderr "cpu_report: $folder: $benches"
        set status 1
        continue
    }
    puts "CPU time by bench in $folder (every corner and sample):"
    puts [format "  %-24s %5s %10s %8s" bench runs seconds minutes]
    dict for {bench figures} $benches {
        lassign $figures runs seconds
        puts [format "  %-24s %5d %10.1f %8.2f" $bench $runs $seconds [expr {$seconds / 60.0}]]
        set total [expr {$total + $seconds}]
    }
}
puts [format "CPU time of the benches' runs: %.1f s (%.1f min)" $total [expr {$total / 60.0}]]
exit $status
