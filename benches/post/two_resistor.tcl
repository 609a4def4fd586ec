# Resistive loads read with the two-resistor calibration (10 kOhm and 100 kOhm) and with the 10 kOhm one
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set offset [post::pair [post::reading offset]]
set low [post::pair [post::reading cal_10k]]
set high [post::pair [post::reading cal_100k]]

# Errors against 1/R at 0 deg
set two_ymag {}
set two_phase {}
foreach {label ohm} {33k 33e3 330k 330e3 1meg 1e6} {
    set load [post::pair [post::reading load_$label]]
    set two [measure::two_resistor_admittance $offset $low 10e3 $high 100e3 $load]
    set one [measure::admittance $offset $low $load 10e3]
    foreach {kind result} [list two $two one $one] {
        set ymag_err [expr {100.0 * ([dict get $result ymag] * $ohm - 1.0)}]
        set phase_err [dict get $result phase_deg]
        post::figure ${kind}_ymag_err_pct_$label $ymag_err
        post::figure ${kind}_phase_err_deg_$label $phase_err
    }
    lappend two_ymag [expr {100.0 * ([dict get $two ymag] * $ohm - 1.0)}]
    lappend two_phase [dict get $two phase_deg]
}

post::figure two_ymag_err_pct [measure::worst_abs {*}$two_ymag]
post::figure two_phase_err_deg [measure::worst_abs {*}$two_phase]

# What the two resistors see in series with every load
lassign [dict get $two series] series_real series_imag
post::figure series_real_ohm $series_real
post::figure series_imag_ohm $series_imag
