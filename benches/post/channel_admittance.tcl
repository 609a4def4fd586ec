# Calibrated admittance of 10 kOhm + 22 pF at 1 MHz
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set offset [post::reading offset]
set calibration [post::reading calibration]
set load [post::reading test_load]

set errors [post::admittance_errors $offset $calibration $load \
    [measure::impedance_series_rc 10e3 22e-12 1e6]]
post::figure ymag_us [dict get $errors ymag_us]
post::figure phase_deg [dict get $errors phase_deg]
post::figure ymag_err_pct [expr {abs([dict get $errors ymag_err_pct])}]
post::figure phase_err_deg [expr {abs([dict get $errors phase_err_deg])}]
post::figure gain_v_per_a [measure::conversion_gain [post::pair $offset] \
    [post::pair $calibration] 30e-3 10e3]

post::figure idd_ua [expr {1e6 * [dict get $offset idd]}]

# LO disturbance at EL, excitation off
lassign [post::last_cycle offset [post::table offset] el] el_low el_high
post::figure el_pp_uv [expr {1e6 * ($el_high - $el_low)}]
