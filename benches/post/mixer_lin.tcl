# Mixer conversion gain, compression, load drop and settling from whole LO cycles
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log outp_idle_v
set table [post::table mixer_lin]
set time [post::column $table mixer_lin time]

# readings over the last two LO cycles of the record
proc reading {name} {
    global table time
    measure::tail_average $time [post::column $table mixer_lin $name] $post::lo_period 2 0
}

set small_amplitude [reading small_amplitude]
set large_amplitude [reading large_amplitude]
foreach shift {{} _up _down} {
    set idle [reading idle$shift]
    set small_gain($shift) [expr {([reading small$shift] - $idle) / $small_amplitude}]
    set large_gain($shift) [expr {([reading large$shift] - $idle) / $large_amplitude}]
}

post::figure gain_small $small_gain()
post::figure gain_large $large_gain()
post::figure compression_db [measure::compression_db $small_gain() $large_gain()]
post::figure compression_up_db [measure::compression_db $small_gain(_up) $large_gain(_up)]
post::figure compression_down_db [measure::compression_db $small_gain(_down) $large_gain(_down)]
post::figure outp_large_v [reading large_p]
post::figure outn_large_v [reading large_n]

set lowest [expr {min([reading large_n], [reading large_up_n], [reading large_down_n])}]
post::figure load_drop_max_v [expr {[reading supply] - $lowest}]

# settling of the large cell, a single output, so the second list is zero
set averages [measure::cycle_averages $time [post::column $table mixer_lin large] $post::lo_period 0]
set zeros [lrepeat [llength $averages] 0.0]
post::figure settle_cycles [measure::settle_cycles $averages $zeros]
