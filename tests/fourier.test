# Reading ngspice's fourier tables (THD of the thd_emg and trim benches)

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib fourier.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    ingamp::fourier::read_log [file join $::cases $name]
}

# ngspice on a known waveform, so that its own settings in our decks are checked too
proc ngspice_fourier {terms} {
    set folder [makeDirectory fourier_run]
    set source "0"
    foreach {k amplitude} $terms {
        append source "+$amplitude*sin(2*3.14159265358979*$k*101.318359375*time)"
    }
    set deck [makeFile [join [list "* known harmonics" \
        "bsignal signal 0 v=$source" \
        "rload signal 0 1k" \
        ".tran 20u [expr {6 / 101.318359375}] 0 20u" \
        ".control" \
        "set nfreqs=10" \
        "set fourgridsize=4096" \
        "run" \
        "let known = v(signal)" \
        "fourier 101.318359375 known" \
        ".endc" \
        ".end"] \n] known.sp $folder]
    set here [pwd]
    cd $folder
    try {
        set log [exec env PDK=ihp-sg13g2 ngspice -b $deck 2>@1]
    } finally {
        cd $here
    }
    return [ingamp::fourier::analysis $log known]
}

test fourier-read {THD and the fundamental of the output and input tables} -body {
    set text [case_text fourier_ok.log]
    set output [ingamp::fourier::analysis $text thd_out]
    set input [ingamp::fourier::analysis $text thd_in]
    list [dict get $output thd_pct] [format %.2f [expr {20 * log10([ingamp::fourier::fundamental $output] \
        / [ingamp::fourier::fundamental $input])}]] [llength [dict get $output harmonics]]
} -result {0.229332 33.72 10}

test fourier-names {each vector reads its own table, in either order} -body {
    set text [case_text fourier_ok.log]
    list [format %.6f [ingamp::fourier::fundamental [ingamp::fourier::analysis $text thd_in]]] \
        [format %.6f [ingamp::fourier::fundamental [ingamp::fourier::analysis $text thd_out]]]
} -result {0.001000 0.048521}

test fourier-missing-vector {a vector with no table fails} -body {
    ingamp::fourier::analysis [case_text fourier_ok.log] thd_dc_limit_out
} -returnCodes error -match glob -result {*no analysis of thd_dc_limit_out}

test fourier-twice {two tables of one vector fail} -body {
    set text [case_text fourier_ok.log]
    ingamp::fourier::analysis "$text\n$text" thd_out
} -returnCodes error -match glob -result {*2 analyses of thd_out*}

test fourier-short-table {a table with a harmonic row missing fails} -body {
    ingamp::fourier::analysis [case_text fourier_short_table.log] thd_out
} -returnCodes error -match glob -result {*harmonic 5 of thd_out is missing or garbled*}

test fourier-garbled {a garbled THD fails} -body {
    ingamp::fourier::analysis [case_text fourier_garbled.log] thd_out
} -returnCodes error -match glob -result {*THD of thd_out*not a number}

test fourier-no-log {a missing log fails} -body {
    ingamp::fourier::read_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {*does not exist}

test fourier-ngspice-third {ngspice reads a 2% third harmonic as 2.00% THD and 1 mV as 1 mV} -body {
    set analysis [ngspice_fourier {1 1e-3 3 2e-5}]
    list [format %.2f [dict get $analysis thd_pct]] [format %.4f [expr {1e3 * [ingamp::fourier::fundamental $analysis]}]]
} -result {2.00 1.0000}

test fourier-ngspice-mixed {second and fifth add in power: 3% and 4% make 5%} -body {
    format %.2f [dict get [ngspice_fourier {1 0.5 2 0.015 5 0.02}] thd_pct]
} -result 5.00

test fourier-run-log-unset {a post script outside a signoff run fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    ingamp::fourier::run_log
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test fourier-run-log-read {a post script reads the deck's log from its run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set folder [makeDirectory fourier_run_folder]
    file copy -force [file join $cases fourier_ok.log] [file join $folder run.log]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    dict get [ingamp::fourier::analysis [ingamp::fourier::run_log] thd_out] thd_pct
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result 0.229332

cleanupTests
