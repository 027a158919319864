# Settling measure used by the recovery bench

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib settling.tcl]

# An exponential approach to `final` from final + step, starting at `edge`, sampled every 10 us
proc approach {edge stop final step tau} {
    set times {}
    set values {}
    for {set n 0} {$n * 10e-6 <= $stop + 1e-12} {incr n} {
        set t [expr {$n * 10e-6}]
        lappend times $t
        if {$t < $edge} {
            lappend values [expr {$final + $step}]
        } else {
            lappend values [expr {$final + $step * exp(-($t - $edge) / $tau)}]
        }
    }
    return [list $times $values]
}

# known answers
test settling-exponential {0.1 V falling with 1 ms to within 5 mV takes ln(20) ms} -body {
    lassign [approach 0.0 40e-3 0.6 0.1 1e-3] times values
    set time [ingamp::settling::settling_time $times $values 0.0 40e-3 2e-3 5e-3]
    expr {abs($time - 1e-3 * log(20)) < 15e-6}
} -result 1

test settling-rising {a rising approach (negative step) takes the same time} -body {
    lassign [approach 0.0 40e-3 0.6 -0.1 1e-3] times values
    set time [ingamp::settling::settling_time $times $values 0.0 40e-3 2e-3 5e-3]
    expr {abs($time - 1e-3 * log(20)) < 15e-6}
} -result 1

test settling-edge {the time counts from the edge, not from the start of the record} -body {
    lassign [approach 10e-3 40e-3 0.6 0.1 2e-3] times values
    set time [ingamp::settling::settling_time $times $values 10e-3 40e-3 2e-3 5e-3]
    expr {abs($time - 2e-3 * log(20)) < 15e-6}
} -result 1

test settling-inside {a signal that never leaves the band settles at once} -body {
    lassign [approach 0.0 40e-3 0.6 1e-3 1e-3] times values
    ingamp::settling::settling_time $times $values 0.0 40e-3 2e-3 5e-3
} -result 0.0

test slowest-both-orders {the slower signal wins in either order} -body {
    lassign [approach 0.0 40e-3 0.6 0.1 1e-3] times fast
    lassign [approach 0.0 40e-3 0.0 0.1 3e-3] times slow
    set first [ingamp::settling::slowest $times 0.0 40e-3 2e-3 [list $fast 5e-3 $slow 5e-3]]
    set second [ingamp::settling::slowest $times 0.0 40e-3 2e-3 [list $slow 5e-3 $fast 5e-3]]
    list [expr {abs($first - 3e-3 * log(20)) < 15e-6}] [expr {$first == $second}]
} -result {1 1}

# inputs that must fail
test settling-not-settled {a signal still moving at the end of the interval is an error} -body {
    lassign [approach 0.0 40e-3 0.6 0.1 20e-3] times values
    ingamp::settling::settling_time $times $values 0.0 40e-3 2e-3 1e-3
} -returnCodes error -match glob -result "*still drifts*"

test settling-empty {an empty record is an error} -body {
    ingamp::settling::settling_time {} {} 0.0 40e-3 2e-3 5e-3
} -returnCodes error -match glob -result "*do not make a waveform*"

test settling-garbled {a tolerance that is not a number is an error} -body {
    lassign [approach 0.0 40e-3 0.6 0.1 1e-3] times values
    ingamp::settling::settling_time $times $values 0.0 40e-3 2e-3 5mV
} -returnCodes error -match glob -result "*not a number*"

test settling-outside {an interval past the end of the record is an error} -body {
    lassign [approach 0.0 40e-3 0.6 0.1 1e-3] times values
    ingamp::settling::settling_time $times $values 0.0 50e-3 2e-3 5e-3
} -returnCodes error -match glob -result "*not inside the record*"

test slowest-unpaired {a signal without its tolerance is an error} -body {
    lassign [approach 0.0 40e-3 0.6 0.1 1e-3] times values
    ingamp::settling::slowest $times 0.0 40e-3 2e-3 [list $values]
} -returnCodes error -match glob -result "*pairs*"

cleanupTests
