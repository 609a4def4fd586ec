# Output offset with the excitation off
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set offset [post::reading offset]
post::figure vx_os_mv [expr {1e3 * [dict get $offset vx]}]
post::figure vy_os_mv [expr {1e3 * [dict get $offset vy]}]
