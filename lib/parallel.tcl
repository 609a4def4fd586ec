# Exactly parallel transistors of an extracted netlist, merged into one instance
#
# Magic writes each finger of a drawn transistor as an instance of its own.
# Fingers on the same four nets, with the same model and the same parameters
# (drain and source taken either way round, with their areas and perimeters),
# are one device to the simulator, so they are written once with m = N, which
# ngspice multiplies, and mult = N, which the kit's transistor models take for
# the area of their mismatch: sqrt(l * w * mult). One mismatch draw for the
# group then has the spread of the mean of N independent fingers. Every other
# line is kept as it was.

namespace eval parallel {
    variable transistor {^sky130_fd_pr__[np]fet_\S+$}
}

# Text of a netlist in, merged text out; the second element is the number of
# instances merged away
proc parallel::merge {text} {
    variable transistor
    set lines [join_continuations [split $text \n]]
    set out {}
    set inside ""
    set merged 0
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error ".subckt [lindex $words 1] opens inside $inside"
            }
            set inside [lindex $words 1]
            set groups [dict create]
            lappend out [list text $line]
            continue
        }
        if {$first eq ".ends"} {
            if {$inside eq ""} {
                error ".ends without a .subckt"
            }
            set inside ""
            lappend out [list text $line]
            continue
        }
        if {[string index $first 0] ne "x" || [llength $words] < 6 \
                || ![regexp $transistor [lindex $words 5]]} {
            lappend out [list text $line]
            continue
        }
        if {$inside eq ""} {
            error "transistor outside a .subckt: $line"
        }
        set key [instance_key $words]
        if {[dict exists $groups $key]} {
            set index [dict get $groups $key]
            lset out $index 2 [expr {[lindex $out $index 2] + 1}]
            incr merged
        } else {
            dict set groups $key [llength $out]
            lappend out [list transistor $line 1]
        }
    }
    if {$inside ne ""} {
        error ".subckt $inside has no .ends"
    }
    set text {}
    foreach entry $out {
        lassign $entry kind line count
        if {$kind eq "transistor" && $count > 1} {
            append line " m=$count mult=$count"
        }
        lappend text $line
    }
    list [join $text \n] $merged
}

# Lines with their '+' continuations joined
proc parallel::join_continuations {lines} {
    set out {}
    foreach line $lines {
        if {[string index $line 0] eq "+"} {
            if {![llength $out]} {
                error "a continuation line comes first"
            }
            lset out end "[lindex $out end] [string range $line 1 end]"
        } else {
            lappend out $line
        }
    }
    return $out
}

# Nets, model and sorted parameters of one transistor, with drain and source
# in a fixed order
proc parallel::instance_key {words} {
    lassign $words name drain gate source body model
    set params [dict create]
    foreach word [lrange $words 6 end] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $word -> param value]} {
            error "$name: '$word' is not name=value"
        }
        set param [string tolower $param]
        if {$param in {m mult}} {
            error "$name already has $param"
        }
        if {![string is double -strict $value]} {
            error "$name: $param is not a number: '$value'"
        }
        if {[dict exists $params $param]} {
            error "$name: $param is given twice"
        }
        dict set params $param $value
    }
    foreach needed {w l} {
        if {![dict exists $params $needed]} {
            error "$name has no $needed"
        }
    }
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        foreach {a b} {ad as pd ps} {
            set va [expr {[dict exists $params $a] ? [dict get $params $a] : ""}]
            set vb [expr {[dict exists $params $b] ? [dict get $params $b] : ""}]
            dict unset params $a
            dict unset params $b
            if {$vb ne ""} { dict set params $a $vb }
            if {$va ne ""} { dict set params $b $va }
        }
    }
    set sorted {}
    foreach param [lsort [dict keys $params]] {
        lappend sorted $param [expr {double([dict get $params $param])}]
    }
    list $drain $gate $source $body $model $sorted
}
