# Low range: loads read with the two-resistor calibration (1 kOhm and 3.3 kOhm), compression at 10 uA, supply
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set offset [post::pair [post::reading offset]]
set low [post::pair [post::reading cal_1k]]
set high [post::pair [post::reading cal_3k3]]

# Resistive loads against 1/R at 0 deg
set ymag_errors {}
set phase_errors {}
foreach {label ohm} {1k5 1.5e3 4k7 4.7e3 10k 10e3} {
    set load [post::pair [post::reading load_$label]]
    set result [measure::two_resistor_admittance $offset $low 1e3 $high 3.3e3 $load]
    set ymag_err [expr {100.0 * ([dict get $result ymag] * $ohm - 1.0)}]
    set phase_err [dict get $result phase_deg]
    post::figure ymag_err_pct_$label $ymag_err
    post::figure phase_err_deg_$label $phase_err
    lappend ymag_errors $ymag_err
    lappend phase_errors $phase_err
}
post::figure resistor_ymag_err_pct [measure::worst_abs {*}$ymag_errors]
post::figure resistor_phase_err_deg [measure::worst_abs {*}$phase_errors]

# 1 kOhm + 220 pF against its own admittance at 1 MHz
set cell [post::pair [post::reading cell]]
set result [measure::two_resistor_admittance $offset $low 1e3 $high 3.3e3 $cell]
lassign [measure::admittance_of [measure::impedance_series_rc 1e3 220e-12 1e6]] reference_ymag reference_phase
set cell_ymag_err [expr {100.0 * ([dict get $result ymag] / $reference_ymag - 1.0)}]
set cell_phase_err [measure::wrap_deg [expr {[dict get $result phase_deg] - $reference_phase}]]
post::figure cell_ymag_signed_pct $cell_ymag_err
post::figure cell_phase_signed_deg $cell_phase_err
post::figure cell_ymag_err_pct [expr {abs($cell_ymag_err)}]
post::figure cell_phase_err_deg [expr {abs($cell_phase_err)}]
lassign [dict get $result series] series_real series_imag
post::figure series_real_ohm $series_real
post::figure series_imag_ohm $series_imag

# 10 uA against 1 uA on the same resistor, both after the offset
set small [post::pair [post::reading small_1k]]
set gain_small [expr {[measure::cabs [measure::csub $small $offset]] / 1e-3}]
set gain_large [expr {[measure::cabs [measure::csub $low $offset]] / 10e-3}]
post::figure compression_db [measure::compression_db $gain_small $gain_large]

# Supply in the low range, the most that any reading drew
set currents {}
foreach name {offset cal_1k cal_3k3 load_1k5 load_4k7 load_10k cell small_1k} {
    lappend currents [dict get [post::reading $name] idd]
}
post::figure idd_ua [expr {[tcl::mathfunc::max {*}$currents] * 1e6}]
