# Mixer output offset, and its drift between the last two pairs of LO cycles
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log outp_v
set table [post::table mixer_offset]
set averages [measure::cycle_averages [post::column $table mixer_offset time] \
    [post::column $table mixer_offset offset] $post::lo_period 0]
if {[llength $averages] < 4} {
    error "the record holds [llength $averages] whole LO cycles, fewer than 4"
}
lassign [lrange $averages end-3 end] first second third fourth
set offset [expr {($third + $fourth) / 2.0}]
post::figure vos_mv [expr {1e3 * $offset}]
post::figure vos_drift_mv [expr {1e3 * ($offset - ($first + $second) / 2.0)}]
