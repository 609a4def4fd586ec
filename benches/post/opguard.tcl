# Operating-point guard for benches whose figures ngspice prints itself
# An argument names the bench's own proof figure in place of EL - VCM.
source [file join [file dirname [file normalize [info script]]] common.tcl]

if {$argc > 0} {
    post::check_log $argv
} else {
    post::check_log
}
