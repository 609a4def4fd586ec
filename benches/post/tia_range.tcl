# TIA input range: input current at which TIA_OUT - REF compresses by 1 dB at 1 MHz
source [file join [file dirname [file normalize [info script]]] common.tcl]

# levels that the deck writes after its small-signal run (tia_range.sp: 6)
set levels [expr {$argc ? [lindex $argv 0] : 6}]
if {![string is integer -strict $levels] || $levels < 2} {
    error "the level count must be a whole number of at least 2, not '$levels'"
}

# input amplitude and transimpedance of one run, over 10 LO cycles after the start-up
proc run_tones {name} {
    set table [post::table $name]
    set time [post::column $table $name time]
    lassign [measure::tone $time [post::column $table $name iin] 1e6 2e-6 10] current
    lassign [measure::tone $time [post::column $table $name vout] 1e6 2e-6 10] voltage
    measure::require_positive "input amplitude of $name" $current
    list $current [expr {$voltage / $current}]
}

post::check_log
lassign [run_tones small] small_current small_gain
post::figure small_zt_kohm [expr {$small_gain / 1e3}]

set amplitudes {}
set compressions {}
for {set level 1} {$level <= $levels} {incr level} {
    lassign [run_tones level_$level] current gain
    set compression [measure::compression_db $small_gain $gain]
    post::figure level_${level}_ua [expr {$current * 1e6}]
    post::figure level_${level}_db $compression
    lappend amplitudes $current
    lappend compressions $compression
}
post::figure first_level_db [lindex $compressions 0]
post::figure range_1db_ua [expr {1e6 * [measure::compression_point $amplitudes $compressions]}]
