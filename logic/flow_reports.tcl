# Readers of the flow's reports and OpenSTA's logs, for logic/flow.tcl

namespace eval flow_reports {}

proc flow_reports::read_text {path} {
    if {![file isfile $path]} {
        error "missing report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Figures and notes of one OpenSTA run. Any error line fails, because OpenSTA
# carries on after most errors (an unread SPEF or SDC line among them) and the
# figures would then time a design that is not the routed one.
proc flow_reports::sta_log {text where} {
    set figures [dict create]
    set notes {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error\y|\[ERROR)} $line]} {
            error "OpenSTA at $where: $line"
        } elseif {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "unreadable figure from OpenSTA at $where: $line"
            }
            if {[dict exists $figures $name]} {
                error "OpenSTA at $where printed $name twice"
            }
            dict set figures $name $value
        } elseif {[string match "note: *" $line]} {
            lappend notes $line
        } elseif {[regexp {^\s*(Warning\y|\[WARNING)} $line]} {
            lappend notes "note: OpenSTA at $where: [string trim $line]"
        }
    }
    if {[dict size $figures] == 0} {
        error "OpenSTA at $where printed no figure"
    }
    list $figures $notes
}

proc flow_reports::require {figures names where} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$where printed no $name"
        }
    }
}

# Detailed routing's DRC report holds one 'violation type' entry a violation,
# and the route metrics give the same count
proc flow_reports::route_violations {report metrics} {
    set count [regexp -all -line {^\s*violation type:} $report]
    set errors [json_number $metrics detailedroute__route__drc_errors]
    if {$errors != $count} {
        error "the routing report lists $count violations, the route metrics $errors"
    }
    return $count
}

# One number of an ORFS metrics file (flat JSON)
proc flow_reports::json_number {text key} {
    if {![regexp "\"$key\":\\s*(\[0-9.eE+-\]+)" $text -> value] || ![string is double -strict $value]} {
        error "no number under $key in the metrics"
    }
    return $value
}

proc flow_reports::drc_count {text} {
    set count [string trim $text]
    if {![string is integer -strict $count] || $count < 0} {
        error "the DRC count file holds '$count', not a count"
    }
    return $count
}

# Width and height of the die in um, from a DEF's UNITS and DIEAREA
proc flow_reports::die_size {def} {
    if {![regexp -line {^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;} $def -> units]} {
        error "the DEF has no UNITS DISTANCE MICRONS line"
    }
    if {![regexp -line {^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;} \
              $def -> x0 y0 x1 y1]} {
        error "the DEF has no rectangular DIEAREA"
    }
    set width [expr {double($x1 - $x0) / $units}]
    set height [expr {double($y1 - $y0) / $units}]
    if {$width <= 0 || $height <= 0} {
        error "the DEF's DIEAREA is empty"
    }
    list $width $height
}

# Instances of the DEF's COMPONENTS section by master, checked against the
# count in its header
proc flow_reports::def_components {def} {
    if {![regexp {(?w)^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS} $def -> declared body]} {
        error "the DEF has no COMPONENTS section"
    }
    set masters [dict create]
    set count 0
    foreach {-> master} [regexp -all -inline -line {^\s*-\s+\S+\s+(\S+)} $body] {
        dict incr masters $master
        incr count
    }
    if {$count != $declared} {
        error "the DEF declares $declared components and lists $count"
    }
    return $masters
}

# Standard, tap and fill cells (fill and decap) among the DEF's components
proc flow_reports::cell_counts {masters} {
    set counts [dict create standard 0 tap 0 fill 0]
    dict for {master count} $masters {
        if {[string match sky130_fd_sc_hd__tapvpwrvgnd_* $master]} {
            dict incr counts tap $count
        } elseif {[string match sky130_fd_sc_hd__fill_* $master] || [string match sky130_fd_sc_hd__decap_* $master]} {
            dict incr counts fill $count
        } else {
            dict incr counts standard $count
        }
    }
    return $counts
}
