#!/usr/bin/env tclsh
# Datasheet plots from a model bench run (its tia and noise folders) and a sweep folder, drawn by gnuplot

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib measure.tcl]

set plot_names {transimpedance input_noise randles_sweep admittance_error}
set states {before after}

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# Command line

set usage "usage: plots.tcl --run FOLDER --sweep FOLDER --out FOLDER\
    \[--tia-label TEXT\] \[--sweep-label TEXT\] \[--scratch FOLDER\]"
set options [dict create --run {} --sweep {} --out {} --tia-label {} --sweep-label {} \
    --scratch [file join $root build plots]]
if {[llength $argv] % 2 != 0} {
    fail $usage
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        fail "unknown option '$key'\n$usage"
    }
    dict set options $key $value
}
foreach key {--run --sweep --out --scratch} {
    if {[dict get $options $key] eq ""} {
        fail "$key needs a folder\n$usage"
    }
}

# Without a label the figure names the folder it was drawn from, which still tells the run
set run_folder [dict get $options --run]
set sweep_folder [dict get $options --sweep]
set out_folder [dict get $options --out]
set scratch_folder [dict get $options --scratch]
set tia_label [dict get $options --tia-label]
set sweep_label [dict get $options --sweep-label]
if {$tia_label eq ""} {
    set tia_label $run_folder
}
if {$sweep_label eq ""} {
    set sweep_label $sweep_folder
}

# Table checks

proc read_wrdata {path columns {complex_columns {}}} {
    if {[catch {measure::read_table $path} table]} {
        fail $table
    }
    foreach column $columns {
        if {![dict exists $table $column]} {
            fail "$path has no column $column"
        }
    }
    foreach column $complex_columns {
        if {![dict exists $table "real($column)"]} {
            fail "$path has no complex column $column (two columns under that name)"
        }
    }
    return $table
}

# Every value drawn on a log axis must be above zero
proc require_positive {path what values} {
    foreach value $values {
        if {$value <= 0} {
            fail "$path: $what must be positive for a log axis, got $value"
        }
    }
}

proc require_increasing {path what values} {
    if {[catch {measure::require_increasing $what $values} message]} {
        fail "$path: $message"
    }
}

# The sweep table has a word in its first column, so read_table cannot take it
proc read_sweep {path} {
    global states
    set columns {state frequency_hz ymag_us phase_deg reference_ymag_us reference_phase_deg}
    if {[catch {measure::read_rows $path} rows]} {
        fail $rows
    }

    set header [lindex $rows 0 1]
    if {[lindex $header 0] in $states || [measure::is_number [lindex $header 0]]} {
        fail "$path has no header line"
    }
    set positions [dict create]
    foreach column $columns {
        set position [lsearch -exact $header $column]
        if {$position < 0} {
            fail "$path has no column $column"
        }
        dict set positions $column $position
    }

    set points [dict create]
    foreach row [lrange $rows 1 end] {
        lassign $row line_number fields
        if {[llength $fields] != [llength $header]} {
            fail "$path line $line_number has [llength $fields] fields, the header has [llength $header]"
        }
        set state [lindex $fields [dict get $positions state]]
        if {$state ni $states} {
            fail "$path line $line_number: state '$state' is neither [join $states { nor }]"
        }
        set point {}
        foreach column [lrange $columns 1 end] {
            set field [lindex $fields [dict get $positions $column]]
            if {[catch {measure::parse_number $field} value]} {
                fail "$path line $line_number: $value"
            }
            lappend point $value
        }
        dict lappend points $state $point
    }

    foreach state $states {
        if {![dict exists $points $state] || [llength [dict get $points $state]] < 2} {
            fail "$path has fewer than two rows for state $state"
        }
        set sorted [lsort -real -index 0 [dict get $points $state]]
        set frequencies {}
        set magnitudes {}
        foreach point $sorted {
            lassign $point frequency ymag phase reference_ymag
            lappend frequencies $frequency
            lappend magnitudes $ymag $reference_ymag
        }
        require_positive $path "frequency_hz" $frequencies
        require_increasing $path "frequency_hz of state $state" $frequencies
        require_positive $path "ymag_us" $magnitudes
        dict set points $state $sorted
    }
    return $points
}

# Inputs

set ac_path [file join $run_folder tia tia_ac.txt]
set ac [read_wrdata $ac_path frequency {zt zin}]
set ac_frequencies [dict get $ac frequency]
require_positive $ac_path frequency $ac_frequencies
require_increasing $ac_path frequency $ac_frequencies
set ac_rows {}
foreach frequency $ac_frequencies zt [measure::complex_column $ac zt] zin [measure::complex_column $ac zin] {
    set zt_ohm [measure::cabs $zt]
    set zin_ohm [measure::cabs $zin]
    require_positive $ac_path "|zt|" $zt_ohm
    require_positive $ac_path "|zin|" $zin_ohm
    lappend ac_rows [format "%.9e %.9e %.9e" $frequency [expr {20.0 * log10($zt_ohm)}] $zin_ohm]
}

set noise_path [file join $run_folder noise tia_noise.txt]
set noise [read_wrdata $noise_path {frequency inoise}]
set noise_frequencies [dict get $noise frequency]
require_positive $noise_path frequency $noise_frequencies
require_increasing $noise_path frequency $noise_frequencies
require_positive $noise_path inoise [dict get $noise inoise]
set noise_rows {}
foreach frequency $noise_frequencies density [dict get $noise inoise] {
    lappend noise_rows [format "%.9e %.9e" $frequency [expr {$density * 1e12}]]
}

set sweep_path [file join $sweep_folder sweep.txt]
set sweep [read_sweep $sweep_path]

set loads_path [file join $sweep_folder loads.txt]
set loads [read_wrdata $loads_path {load_ohm ymag_err_pct phase_err_deg}]
require_positive $loads_path load_ohm [dict get $loads load_ohm]
set load_points {}
foreach load [dict get $loads load_ohm] ymag_error [dict get $loads ymag_err_pct] \
    phase_error [dict get $loads phase_err_deg] {
    lappend load_points [list $load $ymag_error $phase_error]
}
set load_rows {}
foreach point [lsort -real -index 0 $load_points] {
    lappend load_rows [format "%.9e %.9e %.9e" {*}$point]
}

# Data files

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

file mkdir $scratch_folder
set data [dict create]
foreach {name rows} [list tia_ac $ac_rows tia_noise $noise_rows loads $load_rows] {
    dict set data $name [file join $scratch_folder $name.dat]
    write_lines [dict get $data $name] $rows
}
foreach state $states {
    set rows {}
    foreach point [dict get $sweep $state] {
        lappend rows [format "%.9e %.9e %.9e %.9e %.9e" {*}$point]
    }
    dict set data sweep_$state [file join $scratch_folder sweep_$state.dat]
    write_lines [dict get $data sweep_$state] $rows
}

# gnuplot commands

# A single-quoted gnuplot string takes no escapes except a doubled quote, and no line break
proc quoted {text} {
    return "'[string map {' '' \n { }} $text]'"
}

# Two-line titles, the second naming the source of the figure
proc title {text source} {
    return "[quoted $text] . \"\\n\" . [quoted "Source: $source"]"
}

proc output {name} {
    global out_folder
    quoted [file join $out_folder $name.png]
}

# Labels such as tt_1v80_27C are printed as given, so enhanced text stays off
set common {
set terminal pngcairo size 640,400 noenhanced font 'DejaVu Sans,10' linewidth 1.2
set encoding utf8
set grid xtics ytics mxtics
set logscale x
set format x '%.0s%c'
set xlabel 'Frequency (Hz)'
set key box opaque
set autoscale xfix
}

set commands {}

# Transimpedance and input impedance
lappend commands "reset" $common \
    "set output [output transimpedance]" \
    "set title [title {TIA transimpedance and input impedance} $tia_label]" \
    "set ylabel [quoted {|Zt| (dBΩ)}]" \
    "set y2label [quoted {|Zin| (Ω)}]" \
    "set logscale y2" \
    "set ytics nomirror" \
    "set y2tics" \
    "set format y2 '%.0s%c'" \
    "set key left center" \
    "plot [quoted [dict get $data tia_ac]] using 1:2 axes x1y1 with lines lw 2 title [quoted |Zt|], \\
    '' using 1:3 axes x1y2 with lines lw 2 dt 2 title [quoted |Zin|]" \
    "unset output"

# Input noise
lappend commands "reset" $common \
    "set output [output input_noise]" \
    "set title [title {TIA input-referred current noise, an estimate from .noise (not periodic noise)} $tia_label]" \
    "set ylabel [quoted {Input noise (pA/√Hz)}]" \
    "set logscale y" \
    "set grid mytics" \
    "unset key" \
    "plot [quoted [dict get $data tia_noise]] using 1:2 with lines lw 2" \
    "unset output"

# Randles sweep, |Y| above and phase below on the same frequencies
set sweep_plots {}
foreach quantity {magnitude phase} {
    set column [expr {$quantity eq "magnitude" ? 2 : 3}]
    set series {}
    set color 1
    foreach state $states {
        set file [quoted [dict get $data sweep_$state]]
        lappend series "$file using 1:[expr {$column + 2}] with lines lw 2 lc $color\
            title [quoted "$state, ideal cell"]"
        lappend series "$file using 1:$column with points pt 7 ps 1 lc $color\
            title [quoted "$state, calibrated reading"]"
        incr color
    }
    dict set sweep_plots $quantity "plot [join $series {, }]"
}
lappend commands "reset" $common \
    "set output [output randles_sweep]" \
    "set multiplot layout 2,1 title [title {Randles cell before and after hybridization} $sweep_label]" \
    "set lmargin 10" \
    "set rmargin 3" \
    "set tmargin 0.5" \
    "set bmargin 0.5" \
    "set format x ''" \
    "unset xlabel" \
    "set ylabel [quoted {|Y| (µS)}]" \
    "set key bottom right font ',9'" \
    [dict get $sweep_plots magnitude] \
    "set bmargin 3" \
    "set format x '%.0s%c'" \
    "set xlabel [quoted {Frequency (Hz)}]" \
    "set ylabel [quoted {Phase (deg)}]" \
    "unset key" \
    [dict get $sweep_plots phase] \
    "unset multiplot" \
    "unset output"

# Admittance error on resistive loads
lappend commands "reset" $common \
    "set output [output admittance_error]" \
    "set title [title {Channel admittance error on resistive loads} $sweep_label]" \
    "set xlabel [quoted {Load resistance (Ω)}]" \
    "set autoscale x" \
    "set ylabel [quoted {|Y| error (%)}]" \
    "set y2label [quoted {Phase error (deg)}]" \
    "set ytics nomirror" \
    "set y2tics" \
    "set key top left" \
    "plot [quoted [dict get $data loads]] using 1:2 axes x1y1 with linespoints lw 2 pt 7 title [quoted {|Y| error}], \\
    '' using 1:3 axes x1y2 with linespoints lw 2 dt 2 pt 5 title [quoted {Phase error}]" \
    "unset output"

set command_path [file join $scratch_folder plots.gp]
write_lines $command_path $commands

# Drawing

set gnuplot [auto_execok gnuplot]
if {$gnuplot eq ""} {
    fail "gnuplot is not on the PATH (Debian package gnuplot-nox)"
}
file mkdir $out_folder
foreach name $plot_names {
    file delete [file join $out_folder $name.png]
}

# gnuplot 6.0 crashes when HOME is set but empty, so it runs without HOME then
if {[info exists env(HOME)] && $env(HOME) eq ""} {
    unset env(HOME)
}

# gnuplot writes warnings to stderr on a good run too, so only its exit status and the files count
if {[catch {exec {*}$gnuplot $command_path 2>@1} message]} {
    fail "gnuplot failed on $command_path:\n$message"
}
if {$message ne ""} {
    puts stderr $message
}
foreach name $plot_names {
    set path [file join $out_folder $name.png]
    if {![file isfile $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $path"
    }
    puts "wrote $path"
}
