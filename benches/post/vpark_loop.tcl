# Phase margin of the VPARK buffer by Tian's method, with cells and with the cartridge removed
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log vpark_vcm_mv
lassign [post::ac_pair tian_run1 tian_run2] run1 run2
set frequency [dict get $run1 frequency]

set margins {}
foreach {loop suffix} {cells c open o} {
    set gain [measure::loop_gain_tian [measure::complex_column $run1 v(a_$suffix)] \
        [measure::complex_column $run2 i(v_tian_$suffix)]]
    lassign [measure::phase_margin $frequency $gain] margin crossover
    lappend margins $margin
    post::figure pm_${loop}_deg $margin
    post::figure crossover_${loop}_khz [expr {$crossover / 1e3}]
}
post::figure pm_deg [tcl::mathfunc::min {*}$margins]
