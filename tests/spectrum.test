# Waveform measures used by the thd_emg and top benches

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib spectrum.tcl]
set cases [file join $root tests cases]

# A record sampled at uneven steps, as a transient writes it
proc record {f0 periods terms} {
    set times {}
    set values {}
    set t 0.0
    set stop [expr {$periods / double($f0)}]
    set pi [expr {acos(-1)}]
    set n 0
    while {$t < $stop} {
        lappend times $t
        set value 0.0
        foreach {k amplitude phase} $terms {
            set value [expr {$value + $amplitude * sin(2 * $pi * $k * $f0 * $t + $phase)}]
        }
        lappend values $value
        incr n
        set t [expr {$t + (0.7 + 0.6 * ($n % 3) / 2.0) * 10e-6}]
    }
    lappend times $stop
    set value 0.0
    foreach {k amplitude phase} $terms {
        set value [expr {$value + $amplitude * sin(2 * $pi * $k * $f0 * $stop + $phase)}]
    }
    lappend values $value
    return [list $times $values]
}

set f0 101.318359375

# harmonics
test harmonics-fundamental {a 1 mV sine reads 1 mV, not 2 or 0.5} -body {
    lassign [record $f0 4 {1 1e-3 0.3}] times values
    set amplitude [lindex [ingamp::spectrum::harmonics $times $values $f0 4 3] 0 0]
    expr {abs($amplitude - 1e-3) < 2e-6}
} -result 1

test harmonics-third {a 2% third harmonic gives 2.00% THD} -body {
    lassign [record $f0 4 {1 1.0 0 3 0.02 1.1}] times values
    format %.2f [ingamp::spectrum::thd_percent [ingamp::spectrum::harmonics $times $values $f0 4 9]]
} -result 2.00

test harmonics-mixed {second and fifth add in power: 3% and 4% make 5%} -body {
    lassign [record $f0 4 {1 0.5 0 2 0.015 0.4 5 0.02 2.0}] times values
    format %.2f [ingamp::spectrum::thd_percent [ingamp::spectrum::harmonics $times $values $f0 4 9]]
} -result 5.00

test harmonics-sign {an inverted sine has the same amplitude and the opposite phase} -body {
    lassign [record $f0 2 {1 1.0 0}] times values
    lassign [record $f0 2 {1 -1.0 0}] times inverted
    set a [lindex [ingamp::spectrum::harmonics $times $values $f0 2 1] 0]
    set b [lindex [ingamp::spectrum::harmonics $times $inverted $f0 2 1] 0]
    set turn [expr {abs(abs([lindex $a 1] - [lindex $b 1]) - acos(-1))}]
    list [expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-9}] [expr {$turn < 1e-6}]
} -result {1 1}

test harmonics-stop {a window that ends before the record's end sees only its own periods} -body {
    lassign [record $f0 4 {1 1.0 0}] first_times first_values
    set times $first_times
    set values {}
    set split [expr {2 / $f0}]
    foreach t $first_times v $first_values {
        lappend values [expr {$t <= $split ? $v : 3 * $v}]
    }
    set early [lindex [ingamp::spectrum::harmonics $times $values $f0 2 1 $split] 0 0]
    set late [lindex [ingamp::spectrum::harmonics $times $values $f0 2 1] 0 0]
    list [format %.3f $early] [format %.3f $late]
} -result {1.000 3.000}

test harmonics-short {a record shorter than the periods asked for fails} -body {
    lassign [record $f0 2 {1 1.0 0}] times values
    ingamp::spectrum::harmonics $times $values $f0 4 3
} -returnCodes error -match glob -result {*shorter than 4 periods*}

test thd-no-fundamental {THD of a silent record fails} -body {
    ingamp::spectrum::thd_percent {{0.0 0.0} {1e-3 0.0}}
} -returnCodes error -match glob -result {*fundamental is zero*}

# wrdata files
test wrdata-read {an ngspice wrdata file reads into named columns} -body {
    set columns [ingamp::spectrum::read_wrdata [file join $cases wrdata_rc.txt]]
    list [dict keys $columns] [llength [dict get $columns time]]
} -result {{time v(b) v(a)} 73}

test wrdata-missing {a missing waveform file fails} -body {
    ingamp::spectrum::read_wrdata [file join $cases no_such_wave.txt]
} -returnCodes error -match glob -result {*does not exist*}

test wrdata-garbled {a garbled number fails} -body {
    ingamp::spectrum::read_wrdata [file join $cases wrdata_garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test wrdata-short-row {a row with a missing field fails} -body {
    ingamp::spectrum::read_wrdata [file join $cases wrdata_short_row.txt]
} -returnCodes error -match glob -result {*has 1 fields, not 2*}

test wrdata-column {asking for a column that is not there fails} -body {
    set columns [ingamp::spectrum::read_wrdata [file join $cases wrdata_rc.txt]]
    ingamp::spectrum::column $columns v(c)
} -returnCodes error -match glob -result {*no column "v(c)"*}

test run-file-unset {a post script outside a signoff run fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    ingamp::spectrum::read_run_file thd_wave.txt
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_DIR is not set*}

test run-file-read {a post script reads its waveform from the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $cases
} -body {
    dict keys [ingamp::spectrum::read_run_file wrdata_rc.txt]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {time v(b) v(a)}

# recovery
test recovery-rc {the RC step (1 ms) comes within 0.5 of its end value ln 2 ms after the edge} -body {
    set columns [ingamp::spectrum::read_wrdata [file join $cases wrdata_rc.txt]]
    set recovery [ingamp::spectrum::recovery_time [dict get $columns time] [dict get $columns v(b)] 1e-3 1.0 0.5]
    expr {$recovery > 0.59e-3 && $recovery <= 0.6932e-3}
} -result 1

test recovery-either-side {an excursion below the reference counts as one above it} -body {
    set times {0 1 2 3 4 5}
    list [ingamp::spectrum::recovery_time $times {0 0 0.2 0 0 0} 1 0 0.1] \
        [ingamp::spectrum::recovery_time $times {0 0 -0.2 0 0 0} 1 0 0.1]
} -result {1 1}

test recovery-never-left {a signal that stays in the band has recovered at once} -body {
    ingamp::spectrum::recovery_time {0 1 2 3} {0 0.01 -0.01 0} 1 0 0.1
} -result 0.0

test recovery-never-back {a signal still outside at the end fails} -body {
    ingamp::spectrum::recovery_time {0 1 2 3} {0 0 0.5 0.5} 1 0 0.1
} -returnCodes error -match glob -result {*not recovered*}

test mean-window {the window keeps only its own samples} -body {
    set columns [dict create time {0 1 2 3 4} v {10 20 30 40 50}]
    set window [ingamp::spectrum::window {0 1 2 3 4} $columns 1 4]
    ingamp::spectrum::mean [dict get $window v]
} -result 35.0

cleanupTests
