# Writes the computed test inputs: tclsh tests/cases/generate.tcl ?FOLDER?
# FOLDER defaults to this folder. The tests write a copy elsewhere and compare.

set here [file dirname [file normalize [info script]]]
set out $here
if {$argc > 0} {
    set out [file normalize [lindex $argv 0]]
    file mkdir $out
}
set pi [expr {acos(-1.0)}]

proc write_file {name text} {
    global out
    set channel [open [file join $out $name] w]
    fconfigure $channel -translation lf -encoding utf-8
    puts -nonewline $channel $text
    close $channel
}

# Admittance of R in series with C at f, as {real imag}
proc series_rc_admittance {resistance capacitance frequency} {
    global pi
    set reactance [expr {-1.0 / (2.0 * $pi * $frequency * $capacitance)}]
    set magnitude2 [expr {$resistance * $resistance + $reactance * $reactance}]
    list [expr {$resistance / $magnitude2}] [expr {-$reactance / $magnitude2}]
}

# V_X and V_Y of a load of admittance Y: offset + G V_e Y at the channel's phase
proc reading {offset gain excitation admittance phase_deg} {
    global pi
    lassign $offset offset_x offset_y
    lassign $admittance real imag
    set angle [expr {$phase_deg * $pi / 180.0}]
    set scale [expr {$gain * $excitation}]
    set x [expr {$scale * ($real * cos($angle) - $imag * sin($angle)) + $offset_x}]
    set y [expr {$scale * ($real * sin($angle) + $imag * cos($angle)) + $offset_y}]
    list [format %.9g $x] [format %.9g $y]
}

# One line of a readings file. The files are aligned by hand in three layouts:
# plain has both columns as printed, signed pads a positive number with a space
# for the sign, and x_width is the width of the V_X column.
proc reading_line {key values layout} {
    lassign $values x y
    lassign $layout x_width x_signed y_signed
    if {$x_signed && [string index $x 0] ne "-"} {
        set x " $x"
    }
    if {$y_signed && [string index $y 0] ne "-"} {
        set y " $y"
    }
    format "%-12s%-*s%s" $key $x_width $x $y
}

proc readings_file {name comment header readings layout} {
    set lines [list "# $comment" {*}$header ""]
    foreach {key values} $readings {
        lappend lines [reading_line $key $values $layout]
    }
    write_file $name "[join $lines \n]\n"
}

# Known answers of the |Y| script: 10 kOhm + 22 pF at 1 MHz, 30 mV, G = 200 kV/A
set gain 200e3
set excitation 0.03
set header {"excitation_v 0.03" "calibration_ohm 10000"}
set calibration_y [list [expr {1.0 / 10e3}] 0.0]
set load_y [series_rc_admittance 10e3 22e-12 1e6]

set offset {0.0021 -0.0013}
set known [list \
    offset $offset \
    calibration [reading $offset $gain $excitation $calibration_y -20.0] \
    load [reading $offset $gain $excitation $load_y -20.0]]
set layout {13 0 1}

readings_file ymag_known.txt \
    "10 kOhm + 22 pF at 1 MHz, conversion gain 200 kV/A, channel phase -20 deg" \
    $header $known $layout
readings_file ymag_leading_zeros.txt \
    "ymag_known.txt written with leading zeros, which must read as decimal" \
    {"excitation_v 00.03" "calibration_ohm 010000"} $known $layout

# the same readings with V_Y negated, and with V_X and V_Y exchanged
set flipped {}
set swapped {}
foreach {key values} $known {
    lassign $values x y
    set negated [expr {-$y}]
    if {[string index $y 0] eq "-"} {
        set negated [string range $y 1 end]
    }
    lappend flipped $key [list $x $negated]
    lappend swapped $key [list $y $x]
}
readings_file ymag_flipped.txt "ymag_known.txt with V_Y negated in every reading" \
    $header $flipped $layout
readings_file ymag_swapped.txt "ymag_known.txt with V_X and V_Y exchanged in every reading" \
    $header $swapped {14 1 1}

# channel phase past 180 deg
readings_file ymag_wrap.txt \
    "channel phase 170 deg, so the load reading sits past -180 deg" \
    {"excitation_v 0.03   # volts" "calibration_ohm 10000"} \
    [list offset $offset \
        calibration [reading $offset $gain $excitation $calibration_y 170.0] \
        load [reading $offset $gain $excitation $load_y 170.0]] \
    $layout

# channel phase zero, and the load reading alone with V_X and V_Y exchanged
set offset {0.0017 0.0017}
set calibration [reading $offset $gain $excitation $calibration_y 0.0]
set load [reading $offset $gain $excitation $load_y 0.0]
readings_file ymag_zero_phase.txt \
    "10 kOhm + 22 pF at 1 MHz, conversion gain 200 kV/A, channel phase 0 deg" \
    $header [list offset $offset calibration $calibration load $load] {13 0 0}
readings_file ymag_zero_phase_swapped_load.txt \
    "ymag_zero_phase.txt with V_X and V_Y exchanged in the load reading only" \
    $header [list offset $offset calibration $calibration load [lreverse $load]] {13 0 0}

# Tian probe deck: poles at 100 kHz and 10 MHz behind 1 kOhm each
set c1 [format %.10g [expr {1e9 / (2.0 * $pi * 1e3 * 100e3)}]]
set c2 [format %.10g [expr {1e12 / (2.0 * $pi * 1e3 * 10e6)}]]
write_file tian_two_pole.sp [string map [list @C1@ $c1 @C2@ $c2] {* Tian probe on a two-pole loop of ideal elements

* Forward path of gain -100 with poles at 100 kHz and 10 MHz. The 1k output
* resistance into the 1k input resistance halves it, so T(0) = 50.
Rin loop_b 0 1k
E1 n1 0 loop_b 0 -100
R1 n1 n2 1k
C1 n2 0 @C1@n
E2 n3 0 n2 0 1
R2 n3 n4 1k
C2 n4 0 @C2@p
E3 n5 0 n4 0 1
Ro n5 loop_a 1k

* probe at the break
Vtian loop_b loop_a dc 0 ac 1
Itian 0 loop_a dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* voltage injection
ac dec 50 1k 1g
wrdata tian_run1.txt v(loop_a)

* current injection
alter @vtian[acmag]=0
alter @itian[acmag]=1
ac dec 50 1k 1g
wrdata tian_run2.txt i(vtian)
.endc

.end
}]

# Tables of read_table: 10 kOhm into 10 pF in ngspice
set ngspice [auto_execok ngspice]
if {$ngspice eq ""} {
    error "ngspice is not on the path"
}
if {$out ne $here} {
    file copy -force [file join $here wrdata_source.sp] $out
}
set start [pwd]
cd $out
exec {*}$ngspice -b wrdata_source.sp >@ stdout 2>@ stderr
cd $start

# The same AC table as ngspice writes it without wr_singlescale, where each
# complex vector brings its own copy of the frequency column. Fields are 16
# characters wide.
set channel [open [file join $out wrdata_ac.txt] r]
set ac_lines [lrange [split [read $channel] \n] 0 2]
close $channel
set two_scales {}
foreach line $ac_lines {
    set fields {}
    for {set column 0} {$column < [string length $line]} {incr column 16} {
        lappend fields [string range $line $column [expr {$column + 15}]]
    }
    lassign $fields frequency out_real out_imag current_real current_imag
    lappend two_scales "$frequency$out_real$out_imag$frequency$current_real$current_imag"
}
write_file table_two_scales.txt "[join $two_scales \n]\n"
