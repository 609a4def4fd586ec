# CPU time of simulation runs, for CI's time budget

source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval cpu {}

# Fields of /proc/PID/stat from the command name on: {name state ppid ...}
proc cpu::stat_fields {pid {root /proc}} {
    set path [file join $root $pid stat]
    set channel [open $path]
    set text [read $channel]
    close $channel
    # the command name sits in parentheses and may hold spaces
    set open [string first "(" $text]
    set close [string last ")" $text]
    if {$open < 0 || $close < $open} {
        error "unreadable $path"
    }
    set rest [string range $text [expr {$close + 2}] end]
    if {[llength $rest] < 15} {
        error "unreadable $path"
    }
    list [string range $text [expr {$open + 1}] [expr {$close - 1}]] {*}$rest
}

proc cpu::ticks {} {
    exec getconf CLK_TCK
}

# User and system seconds of a process; with children, also those of the
# children it has waited for
proc cpu::seconds {pid {children 0} {root /proc}} {
    set fields [stat_fields $pid $root]
    # utime, stime, cutime and cstime are fields 14 to 17 of the stat line
    set ticks [expr {[lindex $fields 12] + [lindex $fields 13]}]
    if {$children} {
        incr ticks [expr {[lindex $fields 14] + [lindex $fields 15]}]
    }
    expr {double($ticks) / [ticks]}
}

# The nearest process above PID whose command is NAME
proc cpu::ancestor {pid name {root /proc}} {
    while {$pid > 1} {
        set fields [stat_fields $pid $root]
        if {[lindex $fields 0] eq $name} {
            return $pid
        }
        set pid [lindex $fields 2]
    }
    error "no $name process above this one"
}

# Sum of the last cpu_s figure of each run's log under FOLDER/spec, by bench.
# Returns a dict: bench -> {runs seconds}. A run whose log has no cpu_s, or an
# unreadable one, is an error.
proc cpu::bench_seconds {folder} {
    set spec [file join $folder spec]
    if {![file isdirectory $spec]} {
        error "no run folder at $spec"
    }
    set result [dict create]
    set missing {}
    foreach bench_dir [lsort [glob -nocomplain -type d -directory $spec *]] {
        set bench [file tail $bench_dir]
        foreach run_dir [lsort [glob -nocomplain -type d -directory $bench_dir *]] {
            # a deck's run writes run.log, a command bench's command.log
            set log [file join $run_dir run.log]
            if {![file isfile $log]} {
                set log [file join $run_dir command.log]
            }
            set seconds ""
            if {[file isfile $log]} {
                set channel [open $log]
                foreach line [split [read $channel] \n] {
                    if {[regexp {^cpu_s\s*=\s*(\S+)\s*$} $line -> value]} {
                        if {[catch {measure::parse_number $value} seconds] || $seconds < 0} {
                            close $channel
                            error "$log: cpu_s is not a number of seconds: '$value'"
                        }
                    }
                }
                close $channel
            }
            if {$seconds eq ""} {
                lappend missing [file join $bench [file tail $run_dir]]
                continue
            }
            if {![dict exists $result $bench]} {
                dict set result $bench {0 0.0}
            }
            lassign [dict get $result $bench] runs total
            dict set result $bench [list [incr runs] [expr {$total + $seconds}]]
        }
    }
    if {[llength $missing] > 0} {
        error "no cpu_s in the log of [join $missing {, }]"
    }
    if {[dict size $result] == 0} {
        error "no runs under $spec"
    }
    return $result
}
