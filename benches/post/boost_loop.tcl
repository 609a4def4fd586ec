# Phase margin of each boost loop by Tian's method
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
lassign [post::ac_pair tian_run1 tian_run2] run1 run2
set frequency [dict get $run1 frequency]

# pm_deg holds the loops of the specification's row, the pad cases have rows of their own
foreach {loop suffix} {electrode e open o pad p we_pad w replica r} {
    set gain [measure::loop_gain_tian [measure::complex_column $run1 v(a_$suffix)] \
        [measure::complex_column $run2 i(v_tian_$suffix)]]
    lassign [measure::phase_margin $frequency $gain] margin crossover
    if {$loop ni {pad we_pad}} {
        post::figure pm_deg $margin
    }
    post::figure pm_${loop}_deg $margin
    post::figure crossover_${loop}_mhz [expr {$crossover / 1e6}]
}
