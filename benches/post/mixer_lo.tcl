# Input pair headroom and quad gate drop over the last whole LO cycle
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log outp_idle_v
set table [post::table mixer_lo]

set least {}
foreach cell {i_up i_down q_up q_down} {
    set margins {}
    foreach device {m1 m2} {
        lappend margins [lindex [post::last_cycle mixer_lo $table ${cell}_$device] 0]
    }
    set margin [tcl::mathfunc::min {*}$margins]
    post::figure sat_${cell}_mv [expr {1e3 * $margin}]
    lappend least $margin
}
post::figure sat_input_mv [expr {1e3 * [tcl::mathfunc::min {*}$least]}]

set drops {}
foreach cell {i_up i_down q_up q_down} {
    lappend drops [lindex [post::last_cycle mixer_lo $table ${cell}_gate] 1]
}
post::figure gate_drop_mv [expr {1e3 * [tcl::mathfunc::max {*}$drops]}]
