# Supply ripple referred to the input: nA of input current per mV on VDD
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
lassign [post::ac_pair ripple transimpedance] ripple transimpedance
set frequency [dict get $ripple frequency]
set ripple_v [measure::complex_column $ripple vout]
set zt [measure::complex_column $transimpedance vout]

# A square LO folds f_LO and 3 f_LO to DC with weights 1 and 1/3, and the
# reading is scaled to the input by the transimpedance at f_LO.
set lo [lsearch -exact -real $frequency 1e6]
set third [lsearch -exact -real $frequency 3e6]
if {$lo < 0 || $third < 0} {
    error "the runs hold no point at 1 MHz and 3 MHz"
}
set zt_lo [measure::cabs [lindex $zt $lo]]
measure::require_positive "transimpedance at f_LO" $zt_lo
set per_volt_lo [expr {[measure::cabs [lindex $ripple_v $lo]] / $zt_lo}]
set per_volt_third [expr {[measure::cabs [lindex $ripple_v $third]] / $zt_lo / 3.0}]

# A per V is nA per mV times 1e-6
post::figure ripple_flo_na_per_mv [expr {1e6 * $per_volt_lo}]
post::figure ripple_3flo_na_per_mv [expr {1e6 * $per_volt_third}]
post::figure zt_flo_kohm [expr {$zt_lo / 1e3}]
