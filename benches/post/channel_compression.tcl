# Compression through the mixers: 30 mV against 3 mV excitation into 10 kOhm
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
set offset [post::reading offset]
foreach {name excitation} {small 3e-3 large 30e-3} {
    set reading [post::reading $name]
    set magnitude [expr {hypot([dict get $reading vx] - [dict get $offset vx], \
        [dict get $reading vy] - [dict get $offset vy])}]
    set gain($name) [expr {$magnitude / $excitation}]
    post::figure ${name}_gain $gain($name)
}
post::figure compression_db [measure::compression_db $gain(small) $gain(large)]
