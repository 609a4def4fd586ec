# Operating-point guard for benches whose figures ngspice prints itself
source [file join [file dirname [file normalize [info script]]] common.tcl]
post::check_log
