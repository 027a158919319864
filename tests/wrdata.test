# Waveform measures used by the top, stb_cmfb and recovery benches

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib wrdata.tcl]
set cases [file join $root tests cases]

test wrdata-read {an ngspice wrdata file reads into named columns} -body {
    set columns [ingamp::wrdata::read_wrdata [file join $cases wrdata_rc.txt]]
    list [dict keys $columns] [llength [dict get $columns time]]
} -result {{time v(b) v(a)} 73}

test wrdata-missing {a missing waveform file fails} -body {
    ingamp::wrdata::read_wrdata [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*does not exist*}

test wrdata-garbled {a garbled number fails} -body {
    ingamp::wrdata::read_wrdata [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test wrdata-short-row {a row with a missing field fails} -body {
    ingamp::wrdata::read_wrdata [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {*has 1 fields, not 2*}

test wrdata-column {asking for a column that is not there fails} -body {
    set columns [ingamp::wrdata::read_wrdata [file join $cases wrdata_rc.txt]]
    ingamp::wrdata::column $columns v(c)
} -returnCodes error -match glob -result {*no column "v(c)"*}

test run-file-unset {a post script outside a signoff run fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    ingamp::wrdata::read_run_file top_wave.txt
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test run-file-read {a post script reads its waveform from the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
} -body {
    dict keys [ingamp::wrdata::read_run_file wrdata_rc.txt]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {time v(b) v(a)}

# recovery
test recovery-rc {the RC step (1 ms) comes within 0.5 of its end value ln 2 ms after the edge} -body {
    set columns [ingamp::wrdata::read_wrdata [file join $cases wrdata_rc.txt]]
    set recovery [ingamp::wrdata::recovery_time [dict get $columns time] [dict get $columns v(b)] 1e-3 1.0 0.5]
    expr {$recovery > 0.59e-3 && $recovery <= 0.6932e-3}
} -result 1

test recovery-either-side {an excursion below the reference counts as one above it} -body {
    set times {0 1 2 3 4 5}
    list [ingamp::wrdata::recovery_time $times {0 0 0.2 0 0 0} 1 0 0.1] \
        [ingamp::wrdata::recovery_time $times {0 0 -0.2 0 0 0} 1 0 0.1]
} -result {1 1}

test recovery-never-left {a signal that stays in the band has recovered at once} -body {
    ingamp::wrdata::recovery_time {0 1 2 3} {0 0.01 -0.01 0} 1 0 0.1
} -result 0.0

test recovery-never-back {a signal still outside at the end fails} -body {
    ingamp::wrdata::recovery_time {0 1 2 3} {0 0 0.5 0.5} 1 0 0.1
} -returnCodes error -match glob -result {*not recovered*}

test mean-window {the window keeps only its own samples} -body {
    set columns [dict create time {0 1 2 3 4} v {10 20 30 40 50}]
    set window [ingamp::wrdata::window {0 1 2 3 4} $columns 1 4]
    ingamp::wrdata::mean [dict get $window v]
} -result 35.0

cleanupTests
