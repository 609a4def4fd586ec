# Tests of lib/parallel.tcl, sourced by tests/run.tcl
source [file join $root lib parallel.tcl]

# Three fingers of one device, the third with drain and source the other way
# round (and its areas with them), one finger of another width, a resistor
set parallel_netlist [join {
    "* test cell"
    ".subckt cell A B G VSS"
    "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=4"
    "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=4"
    "X2 B G A VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=4"
    "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=5 l=4"
    "X4 A VSS VSS sky130_fd_pr__res_high_po_1p41 l=42.87"
    "X5 A VSS VSS sky130_fd_pr__res_high_po_1p41 l=42.87"
    ".ends"
} \n]

test "parallel merge writes exact fingers once with m and mult" {
    lassign [parallel::merge $parallel_netlist] text count
    same $count 2 "instances merged"
    set lines [split $text \n]
    same [llength $lines] 7 "lines"
    same [lindex $lines 2] "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=4 m=3 mult=3"
    same [lindex $lines 3] "X3 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=5 l=4"
    same [lindex $lines 4] "X4 A VSS VSS sky130_fd_pr__res_high_po_1p41 l=42.87" "resistors are kept"
    same [lindex $lines 5] "X5 A VSS VSS sky130_fd_pr__res_high_po_1p41 l=42.87" "resistors are kept"
}

test "parallel merge takes drain and source either way round, in both orders" {
    foreach {first second} {
        "X0 A G B VSS sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=1"
        "X1 B G A VSS sky130_fd_pr__pfet_01v8 ad=3 pd=4 as=1 ps=2 w=1 l=1"
        "X1 B G A VSS sky130_fd_pr__pfet_01v8 ad=3 pd=4 as=1 ps=2 w=1 l=1"
        "X0 A G B VSS sky130_fd_pr__pfet_01v8 ad=1 pd=2 as=3 ps=4 w=1 l=1"
    } {
        lassign [parallel::merge ".subckt c A B G VSS\n$first\n$second\n.ends"] text count
        same $count 1 "instances merged"
        same [lindex [split $text \n] 1] "$first m=2 mult=2"
    }
}

test "parallel merge keeps fingers whose areas differ, or whose nets differ" {
    lassign [parallel::merge [join {
        ".subckt c A B G VSS"
        "X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=2.9 as=1.45 w=10 l=4"
        "X1 A G B VSS sky130_fd_pr__nfet_01v8 ad=1.45 as=1.45 w=10 l=4"
        "X2 A G VSS VSS sky130_fd_pr__nfet_01v8 ad=2.9 as=1.45 w=10 l=4"
        "X3 A G B VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 as=1.45 w=10 l=4"
        ".ends"
    } \n]] text count
    same $count 0 "instances merged"
    if {[string match "*m=*" $text]} {
        error "a multiplier was written: $text"
    }
}

test "parallel merge rejects a garbled or unexpected netlist" {
    set head ".subckt c A B G VSS\n"
    fails {parallel::merge "${head}X0 A G B VSS sky130_fd_pr__nfet_01v8 w 10 l=4\n.ends"} "*'w' is not name=value"
    fails {parallel::merge "${head}X0 A G B VSS sky130_fd_pr__nfet_01v8 w=ten l=4\n.ends"} "*w is not a number: 'ten'"
    fails {parallel::merge "${head}X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2\n.ends"} "X0 already has m"
    fails {parallel::merge "${head}X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 w=2 l=4\n.ends"} "X0: w is given twice"
    fails {parallel::merge "${head}X0 A G B VSS sky130_fd_pr__nfet_01v8 l=4\n.ends"} "X0 has no w"
    fails {parallel::merge "X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=4"} "transistor outside a .subckt*"
    fails {parallel::merge "${head}X0 A G B VSS sky130_fd_pr__nfet_01v8 w=1 l=4"} ".subckt c has no .ends"
    fails {parallel::merge ".ends"} ".ends without a .subckt"
    fails {parallel::merge "+ w=1"} "a continuation line comes first"
}

test "merge_parallel script fails on a missing or empty netlist" {
    set script [file join $root scripts merge_parallel.tcl]
    close [file tempfile empty]
    if {![catch {exec [info nameofexecutable] $script $empty $empty.out 2>@1} message]} {
        error "no error on an empty netlist"
    }
    if {![string match "*is empty*" $message]} {
        error "unexpected message: $message"
    }
    if {![catch {exec [info nameofexecutable] $script $empty.missing $empty.out 2>@1}]} {
        error "no error on a missing netlist"
    }
    file delete $empty $empty.out
}
