# Randles cell before and after hybridization at one LO period of the sweep
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set lo_period_us [post::log_figure lo_period_us]
measure::require_positive "lo_period_us" $lo_period_us
set post::lo_period [expr {1e-6 * $lo_period_us}]
set frequency [expr {1.0 / $post::lo_period}]

set offset [post::reading offset]
set calibration [post::reading calibration]

set phases [dict create]
foreach {state cdl rct} {before 1000e-12 10e9 after 500e-12 15e9} {
    set errors [post::admittance_errors $offset $calibration [post::reading $state] \
        [measure::impedance_randles 10e3 $cdl $rct $frequency]]
    post::figure ymag_${state}_us [dict get $errors ymag_us]
    post::figure phase_${state}_deg [dict get $errors phase_deg]
    post::figure ymag_err_${state}_pct [dict get $errors ymag_err_pct]
    post::figure phase_err_${state}_deg [dict get $errors phase_err_deg]
    post::figure settle_${state}_cycles [post::settling $state]
    dict set phases $state [dict get $errors phase_deg]
}

post::figure phase_shift_deg [measure::wrap_deg [expr {[dict get $phases after] - [dict get $phases before]}]]
