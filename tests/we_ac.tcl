# we_ac measurement lines in ngspice on linear stand-ins of the channel
# Sourced by tests/run.tcl, which provides the harness.

proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc cscale {k a} {
    list [expr {$k * [lindex $a 0]}] [expr {$k * [lindex $a 1]}]
}

# Hand answer of tests/cases/we_ac_known.sp at 1 MHz. WE0 has 4 pF to ground and
# 150 Ohm into the virtual ground at EL, behind which sits 70 kOhm. Each parked pin
# has 4 pF to ground, 0.05 fF to EL and 10 kOhm to DRIVE, which the 30 mV source
# feeds through 50 Ohm.
proc we_ac_expected {} {
    set w [expr {2.0 * $::pi * 1e6}]
    set pin_c 4e-12
    set coupling_c 0.05e-15

    set zin [measure::cdiv {1.0 0.0} [list [expr {1.0 / 150.0}] [expr {$w * $pin_c}]]]
    set into_el [cscale [expr {1.0 / 150.0}] $zin]

    set z_park [measure::cdiv {1.0 0.0} [list 0.0 [expr {$w * ($pin_c + $coupling_c)}]]]
    set z_cell [cadd {10e3 0.0} $z_park]
    set y_cells [cscale 7.0 [measure::cdiv {1.0 0.0} $z_cell]]
    set drive [measure::cdiv [list [expr {0.03 / 50.0}] 0.0] [cadd [list [expr {1.0 / 50.0}] 0.0] $y_cells]]
    set pin [measure::cmul $drive [measure::cdiv $z_park $z_cell]]
    set parked [cscale 7.0 [measure::cmul $pin [list 0.0 [expr {$w * $coupling_c}]]]]

    dict create \
        zin_we_1meg_ohm [measure::cabs $zin] \
        zt_we_1meg_dbohm [expr {20.0 * log10(70e3 * [measure::cabs $into_el])}] \
        parked_el_pa [expr {1e12 * [measure::cabs $parked] / [measure::cabs $into_el]}]
}

test "we_ac measurement finds a known input impedance and parked current" {
    lassign [ngspice_figures we_ac_known.sp] figures output
    set expected [we_ac_expected]
    foreach name {zin_we_1meg_ohm parked_el_pa} {
        if {![dict exists $figures $name]} {
            error "$name is not printed: $output"
        }
        set value [dict get $figures $name]
        set answer [dict get $expected $name]
        near [expr {$value / $answer}] 1.0 0.01 "$name ($value against $answer)"
    }
    near [dict get $figures zt_we_1meg_dbohm] [dict get $expected zt_we_1meg_dbohm] 0.01 "zt_we_1meg_dbohm"
}

test "we_ac measurement prints each figure once" {
    lassign [ngspice_figures we_ac_known.sp] figures output
    foreach name {zt_we_1meg_dbohm zin_we_1meg_ohm parked_el_pa} {
        if {![dict exists $figures $name]} {
            error "$name is not printed"
        }
        same [llength [dict get $figures $name]] 1 "number of values printed as $name"
    }
}

test "we_ac measurement errors out without a transimpedance" {
    lassign [ngspice_figures we_ac_no_gain.sp] figures output
    if {![string match "*Error: less than 1 Ohm of transimpedance*" $output]} {
        error "no error for a stand-in without transimpedance: $output"
    }
    foreach name {zin_we_1meg_ohm parked_el_pa} {
        if {[dict exists $figures $name]} {
            error "$name was printed: [dict get $figures $name]"
        }
    }
}
