# TIA compression: fundamental of TIA_OUT - REF at 3 uA against 0.3 uA peak
source [file join [file dirname [file normalize [info script]]] common.tcl]

post::check_log
foreach {name current} {small 0.3e-6 large 3e-6} {
    set table [post::table $name]
    lassign [measure::tone [post::column $table $name time] [post::column $table $name vout] \
        1e6 2e-6 10] amplitude
    set gain($name) [expr {$amplitude / $current}]
    post::figure ${name}_zt_kohm [expr {$gain($name) / 1e3}]
}
post::figure compression_db [measure::compression_db $gain(small) $gain(large)]
