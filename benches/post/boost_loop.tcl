# Phase margin of each boost loop by Tian's method
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
lassign [post::ac_pair tian_run1 tian_run2] run1 run2
set frequency [dict get $run1 frequency]

foreach {loop suffix} {electrode e we_pad w gap g replica r} {
    set gain [measure::loop_gain_tian [measure::complex_column $run1 v(a_$suffix)] \
        [measure::complex_column $run2 i(v_tian_$suffix)]]
    lassign [measure::phase_margin $frequency $gain] margin($loop) crossover
    post::figure pm_${loop}_deg $margin($loop)
    post::figure crossover_${loop}_mhz [expr {$crossover / 1e6}]
}

# pm_deg is the worst loop of all; the pad row takes the worst of WE0 on its
# pad, with the electrode and with the cartridge removed
post::figure pm_deg [tcl::mathfunc::min $margin(electrode) $margin(we_pad) $margin(gap) $margin(replica)]
post::figure pm_pad_deg [tcl::mathfunc::min $margin(electrode) $margin(we_pad)]
