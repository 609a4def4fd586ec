# Tests for scripts/plots.tcl on synthetic run and sweep folders
# Sourced by tests/run.tcl, which provides the harness.

set plots_script [file join $root scripts plots.tcl]
set plots_temp [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] leaquad_plots_[pid]]
file delete -force $plots_temp

# Inputs

# A small good case: a one-pole TIA, flat noise and a made-up sweep
proc plots_case {name} {
    global plots_temp
    set folder [file join $plots_temp $name]
    set ac [list "frequency zt zt zin zin"]
    set noise [list "frequency inoise"]
    foreach f {1e4 1e5 1e6 1e7 1e8} {
        set x [expr {$f / 20e6}]
        lappend ac [format "%.6e %.6e %.6e %.6e %.6e" $f \
            [expr {68e3 / (1 + $x * $x)}] [expr {-68e3 * $x / (1 + $x * $x)}] 120.0 [expr {120.0 * $f / 5e6}]]
        lappend noise [format "%.6e %.6e" [expr {$f / 10.0}] 2.6e-12]
    }
    write_text [file join $folder run tia tia_ac.txt] $ac
    write_text [file join $folder run noise tia_noise.txt] $noise

    set sweep [list "state frequency_hz ymag_us phase_deg reference_ymag_us reference_phase_deg"]
    foreach state {before after} shift {0 10} {
        foreach f {1e4 1e5 1e6} ymag {53 95 100} phase {58 12 1} {
            lappend sweep "$state $f [expr {$ymag - $shift}] [expr {$phase + $shift}]\
                [expr {$ymag - $shift + 0.5}] [expr {$phase + $shift - 0.1}]"
        }
    }
    write_text [file join $folder sweep sweep.txt] $sweep
    write_text [file join $folder sweep loads.txt] {
        "load_ohm ymag_err_pct phase_err_deg" "2e3 0.6 0.05" "1e5 1.1 0.2" "1e6 1.4 0.32"
    }
    return $folder
}

# Exit code and every line the script printed
proc plots_run {folder args} {
    global plots_script
    set code [catch {exec [info nameofexecutable] $plots_script \
        --run [file join $folder run] --sweep [file join $folder sweep] \
        --out [file join $folder out] --scratch [file join $folder scratch] {*}$args 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind ne "CHILDSTATUS"} {
            error "plots.tcl did not run: $output"
        }
        set code $status
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output
}

proc plots_rejects {folder pattern args} {
    lassign [plots_run $folder {*}$args] code output
    if {$code != 1} {
        error "plots.tcl exited with $code on bad input"
    }
    if {![string match $pattern $output]} {
        error "message '$output' does not match '$pattern'"
    }
    if {[glob -nocomplain -directory [file join $folder out] *.png] ne ""} {
        error "plots.tcl wrote a plot from bad input"
    }
}

# Bad input, caught before gnuplot runs

test "plots rejects a missing table" {
    set folder [plots_case missing]
    file delete [file join $folder run tia tia_ac.txt]
    plots_rejects $folder "plots: no such file: *tia_ac.txt"
}

test "plots rejects a table without a header" {
    set folder [plots_case no_header]
    write_text [file join $folder run noise tia_noise.txt] {"1e3 2.6e-12" "1e4 2.6e-12" "1e5 2.6e-12"}
    plots_rejects $folder "plots: *tia_noise.txt has no header line*"
}

test "plots rejects a sweep without a header" {
    set folder [plots_case sweep_no_header]
    write_text [file join $folder sweep sweep.txt] {"before 1e4 53 58 53 58" "before 1e5 95 12 95 12"}
    plots_rejects $folder "plots: *sweep.txt has no header line"
}

foreach {label file lines pattern} {
    "a missing column" loads.txt {"load_ohm ymag_err_pct" "2e3 0.6" "1e6 1.4"}
        "plots: *loads.txt has no column phase_err_deg"
    "a missing sweep column" sweep.txt {"state frequency_hz ymag_us phase_deg reference_ymag_us"
        "before 1e4 53 58 53" "before 1e5 95 12 95" "after 1e4 43 68 43" "after 1e5 85 22 85"}
        "plots: *sweep.txt has no column reference_phase_deg"
    "a state of neither kind" sweep.txt {"state frequency_hz ymag_us phase_deg reference_ymag_us reference_phase_deg"
        "before 1e4 53 58 53 58" "during 1e5 95 12 95 12"}
        "plots: *sweep.txt line 3: state 'during'*"
    "a garbled sweep number" sweep.txt {"state frequency_hz ymag_us phase_deg reference_ymag_us reference_phase_deg"
        "before 1e4 53 58 53 58" "before 1e5 9S 12 95 12"}
        "plots: *sweep.txt line 3: '9S' is not a number"
} {
    test "plots rejects $label" [list apply {{file lines pattern label} {
        set folder [plots_case [string map {" " _} $label]]
        write_text [file join $folder sweep $file] $lines
        plots_rejects $folder $pattern
    }} $file $lines $pattern $label]
}

test "plots rejects a real column where a complex one belongs" {
    set folder [plots_case real_zin]
    write_text [file join $folder run tia tia_ac.txt] {
        "frequency zt zt zin" "1e4 68e3 -34 120" "1e5 68e3 -340 120"
    }
    plots_rejects $folder "plots: *tia_ac.txt has no complex column zin*"
}

test "plots rejects a garbled number" {
    set folder [plots_case garbled]
    write_text [file join $folder run noise tia_noise.txt] {"frequency inoise" "1e3 2.6e-12" "1e4 2.6e-l2"}
    plots_rejects $folder "plots: *tia_noise.txt line 3: '2.6e-l2' is not a number"
}

test "plots rejects a zero on a log axis" {
    set folder [plots_case zero_load]
    write_text [file join $folder sweep loads.txt] {"load_ohm ymag_err_pct phase_err_deg" "0 0.6 0.05" "1e6 1.4 0.3"}
    plots_rejects $folder "plots: *loads.txt: load_ohm must be positive*"
}

test "plots rejects an unknown option" {
    set folder [plots_case option]
    plots_rejects $folder "plots: unknown option '--label'*" --label x
}

# gnuplot itself

test "plots fails without gnuplot" {
    set folder [plots_case no_gnuplot]
    file mkdir [file join $folder empty]
    set saved $env(PATH)
    set env(PATH) [file join $folder empty]
    try {
        plots_rejects $folder "plots: gnuplot is not on the PATH*"
    } finally {
        set env(PATH) $saved
    }
}

# A stand-in gnuplot on its own PATH, so that these run where gnuplot is not installed
proc with_fake_gnuplot {folder script body} {
    global env
    set bin [file join $folder bin]
    write_text [file join $bin gnuplot] [list "#!/bin/sh" $script]
    file attributes [file join $bin gnuplot] -permissions 0755
    set saved $env(PATH)
    set env(PATH) $bin
    try {
        uplevel 1 $body
    } finally {
        set env(PATH) $saved
    }
}

test "plots fails when gnuplot fails" {
    set folder [plots_case gnuplot_error]
    with_fake_gnuplot $folder {echo "line 3: unexpected or unrecognized token" >&2; exit 1} {
        plots_rejects $folder "plots: gnuplot failed on *plots.gp:*unrecognized token*"
    }
}

test "plots fails when gnuplot writes no plot" {
    set folder [plots_case gnuplot_silent]
    with_fake_gnuplot $folder {exit 0} {
        plots_rejects $folder "plots: gnuplot wrote no *transimpedance.png"
    }
}

test "plots draws four PNGs" {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set folder [plots_case good]
    lassign [plots_run $folder --tia-label "model, tt_1v80_27C"] code output
    if {$code != 0} {
        error "plots.tcl failed: $output"
    }
    foreach name {transimpedance input_noise randles_sweep admittance_error} {
        set channel [open [file join $folder out $name.png] rb]
        set signature [read $channel 8]
        close $channel
        if {$signature ne "\x89PNG\r\n\x1a\n"} {
            error "$name.png is not a PNG"
        }
    }
    set channel [open [file join $folder scratch plots.gp] r]
    set commands [read $channel]
    close $channel
    if {![string match "*Source: model, tt_1v80_27C*" $commands]} {
        error "the label is not in the plot titles"
    }
}

file delete -force $plots_temp
