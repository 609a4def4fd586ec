# Main function at typical: Randles cell before and after hybridization
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set offset [post::reading offset]
set calibration [post::reading calibration]

set settling {}
set ymag_errors {}
set phase_errors {}
foreach {state cdl rct} {before 1000e-12 10e9 after 500e-12 15e9} {
    set errors [post::admittance_errors $offset $calibration [post::reading $state] \
        [measure::impedance_randles 10e3 $cdl $rct 1e6]]
    post::figure ${state}_ymag_us [dict get $errors ymag_us]
    post::figure ${state}_phase_deg [dict get $errors phase_deg]
    lappend ymag_errors [dict get $errors ymag_err_pct]
    lappend phase_errors [dict get $errors phase_err_deg]
    set cycles [post::settling $state]
    post::figure ${state}_settle_cycles $cycles
    lappend settling $cycles
}

post::figure settle_cycles [measure::worst {*}$settling]
post::figure randles_ymag_err_pct [measure::worst_abs {*}$ymag_errors]
post::figure randles_phase_err_deg [measure::worst_abs {*}$phase_errors]
post::figure idd_ua [expr {1e6 * [dict get $offset idd]}]
