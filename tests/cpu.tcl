# Tests of lib/cpu.tcl, sourced by tests/run.tcl
source [file join $root lib cpu.tcl]

proc cpu_case {name files} {
    close [file tempfile stub]
    file delete $stub
    set folder [file join [file dirname $stub] leaquad_cpu_[pid]_$name]
    file delete -force $folder
    dict for {path text} $files {
        write_text [file join $folder spec $path] [list $text]
    }
    return $folder
}

# stat lines: pid (comm) state ppid ... utime stime cutime cstime at fields 14 to 17
proc fake_stat {root pid name ppid utime stime cutime cstime} {
    set fields [list $pid "($name)" S $ppid]
    for {set field 5} {$field <= 13} {incr field} {
        lappend fields 0
    }
    lappend fields $utime $stime $cutime $cstime
    for {set field 18} {$field <= 52} {incr field} {
        lappend fields 0
    }
    write_text [file join $root $pid stat] [list [join $fields " "]]
}

test "cpu bench_seconds sums the runs of each bench" {
    set folder [cpu_case sums {
        channel/tt/run.log "op_el_mv = 0.1\ncpu_s = 40.5\n"
        channel/ss/run.log "cpu_s = 12.0\ncpu_s = 59.5\n"
        loop/tt/run.log "cpu_s = 3.25\n"
        model/tt/command.log "cpu_s = 7.5\n"
    }]
    set benches [cpu::bench_seconds $folder]
    same [dict keys $benches] {channel loop model} "benches"
    same [lindex [dict get $benches channel] 0] 2 "runs of channel"
    near [lindex [dict get $benches channel] 1] 100.0 1e-9 "channel seconds (the last figure of a log)"
    near [lindex [dict get $benches loop] 1] 3.25 1e-9 "loop seconds"
    near [lindex [dict get $benches model] 1] 7.5 1e-9 "a command bench's seconds"
}

test "cpu bench_seconds fails on a run without its figure" {
    set folder [cpu_case missing {
        channel/tt/run.log "cpu_s = 40.5\n"
        channel/ff/run.log "op_el_mv = 0.1\n"
    }]
    fails {cpu::bench_seconds $folder} "no cpu_s in the log of channel/ff"
}

test "cpu bench_seconds fails on a garbled or negative figure" {
    set folder [cpu_case garbled {channel/tt/run.log "cpu_s = 4o.5\n"}]
    fails {cpu::bench_seconds $folder} "*cpu_s is not a number of seconds: '4o.5'"
    set folder [cpu_case nan {channel/tt/run.log "cpu_s = nan\n"}]
    fails {cpu::bench_seconds $folder} "*cpu_s is not a number of seconds: 'nan'"
    set folder [cpu_case negative {channel/tt/run.log "cpu_s = -3\n"}]
    fails {cpu::bench_seconds $folder} "*cpu_s is not a number of seconds: '-3'"
}

test "cpu bench_seconds fails on a missing or empty folder" {
    fails {cpu::bench_seconds /nonexistent/leaquad} "no run folder at /nonexistent/leaquad/spec"
    set folder [cpu_case empty {}]
    file mkdir [file join $folder spec]
    fails {cpu::bench_seconds $folder} "no runs under *"
}

test "cpu seconds and ancestor read the stat lines" {
    set root [cpu_case proc {}]
    set ticks [cpu::ticks]
    fake_stat $root 300 "tclsh" 200 1 1 0 0
    fake_stat $root 200 "sh" 100 2 2 0 0
    fake_stat $root 100 "ngspice" 50 [expr {3 * $ticks}] [expr {$ticks}] [expr {5 * $ticks}] 0
    fake_stat $root 50 "odd (name) here" 1 0 0 0 0
    same [cpu::ancestor 300 ngspice $root] 100 "ngspice's pid"
    near [cpu::seconds 100 0 $root] 4.0 1e-9 "user and system"
    near [cpu::seconds 100 1 $root] 9.0 1e-9 "with the children"
    same [lindex [cpu::stat_fields 50 $root] 0] "odd (name) here" "a name with parentheses"
    fails {cpu::ancestor 300 vvp $root} "no vvp process above this one"
    write_text [file join $root 60 stat] [list "60 garbled"]
    fails {cpu::stat_fields 60 $root} "unreadable */60/stat"
}

close [file tempfile stub]
file delete $stub
file delete -force {*}[glob -nocomplain -directory [file dirname $stub] leaquad_cpu_[pid]_*]
