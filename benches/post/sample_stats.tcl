# Mean and sigma of a bench's figures over its mismatch samples at one corner
# Usage: tclsh benches/post/sample_stats.tcl BENCH_FOLDER CORNER FIGURE ?FIGURE ...?
source [file join [file dirname [file normalize [info script]]] common.tcl]

if {$argc < 3} {
    error "usage: sample_stats.tcl BENCH_FOLDER CORNER FIGURE ?FIGURE ...?"
}
lassign $argv folder corner
set names [lrange $argv 2 end]

set samples [lsort -dictionary [glob -nocomplain -types d -directory $folder ${corner}_sample_*]]
if {[llength $samples] == 0} {
    error "no samples of $corner in $folder"
}

# signoff leaves what the deck printed in run.log and what the post script printed in post.log
foreach sample $samples {
    set text ""
    foreach log {run.log post.log} {
        set path [file join $sample $log]
        if {[file isfile $path]} {
            set channel [open $path r]
            append text [read $channel] \n
            close $channel
        }
    }
    foreach name $names {
        set values [regexp -all -line -inline "^\\s*$name\\s*=\\s*(\\S+)\\s*$" $text]
        set count [expr {[llength $values] / 2}]
        if {$count != 1} {
            error "[file tail $sample] prints $name $count times, expected once"
        }
        lappend collected($name) [measure::parse_number [lindex $values 1]]
    }
}

puts "samples = [llength $samples]"
foreach name $names {
    lassign [measure::mean_sigma $collected($name)] mean sigma
    post::figure ${name}_mean $mean
    post::figure ${name}_sigma $sigma
}
