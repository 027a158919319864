# Loop-gain measures used by the stb_cmfb bench

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop.tcl]

# A loop gain A / ((1 + j f/p1) (1 + j f/p2) ...), swept at 50 points per decade
proc sweep {gain poles} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 450} {incr k} {
        set frequency [expr {10 ** (-2 + $k / 50.0)}]
        set real $gain
        set imaginary 0.0
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            set magnitude [expr {1 + $ratio * $ratio}]
            set next_real [expr {($real + $imaginary * $ratio) / $magnitude}]
            set imaginary [expr {($imaginary - $real * $ratio) / $magnitude}]
            set real $next_real
        }
        lappend frequencies $frequency
        lappend gains [list $real $imaginary]
    }
    return [list $frequencies $gains]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test combine-known {Tv = Ti = 2T + 1 gives back T} -body {
    lassign [ingamp::loop::combine {7.0 8.0} {7.0 8.0}] real imaginary
    list [format %.6f $real] [format %.6f $imaginary]
} -result {3.000000 4.000000}

test combine-order {Tv and Ti enter the combination alike, in either order} -body {
    set a [ingamp::loop::combine {12.0 -3.0} {40.0 5.0}]
    set b [ingamp::loop::combine {40.0 5.0} {12.0 -3.0}]
    expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-12 && abs([lindex $a 1] - [lindex $b 1]) < 1e-12}
} -result 1

test combine-undefined {Tv + Ti + 2 = 0 fails} -body {
    ingamp::loop::combine {-1.0 0.5} {-1.0 -0.5}
} -returnCodes error -match glob -result {*do not determine*}

test margin-one-pole {100 with a pole at 10 Hz crosses at 1 kHz with 90.6 degrees} -body {
    lassign [sweep 100.0 {10.0}] frequencies gains
    lassign [ingamp::loop::margin $frequencies $gains] crossover margin low
    list [close_to $crossover 999.95 5] [close_to $margin 90.573 0.05] [close_to $low 40.0 0.01]
} -result {1 1 1}

test margin-two-poles {100 with poles at 10 Hz and 1 kHz: 786 Hz and 52.6 degrees} -body {
    lassign [sweep 100.0 {10.0 1000.0}] frequencies gains
    lassign [ingamp::loop::margin $frequencies $gains] crossover margin
    list [close_to $crossover 786.1 4] [close_to $margin 52.558 0.1]
} -result {1 1}

test margin-unstable {three poles past -180 degrees give a negative margin, not a wrapped one} -body {
    lassign [sweep 1000.0 {1.0 100.0 300.0}] frequencies gains
    lassign [ingamp::loop::margin $frequencies $gains] crossover margin
    list [close_to $crossover 264.83 2] [close_to $margin -20.534 0.2]
} -result {1 1}

test margin-positive-feedback {a loop gain of -100 at low frequency fails} -body {
    lassign [sweep -100.0 {10.0}] frequencies gains
    ingamp::loop::margin $frequencies $gains
} -returnCodes error -match glob -result {*does not feed back negatively*}

test margin-no-crossover {a loop gain that never falls to 0 dB fails} -body {
    lassign [sweep 1e9 {10.0}] frequencies gains
    ingamp::loop::margin $frequencies $gains
} -returnCodes error -match glob -result {*stays above 0 dB*}

test margin-below-unity {a loop gain under 0 dB from the start fails} -body {
    lassign [sweep 0.5 {10.0}] frequencies gains
    ingamp::loop::margin $frequencies $gains
} -returnCodes error -match glob -result {*no crossover*}

test margin-mismatched {frequencies and gains of different lengths fail} -body {
    ingamp::loop::margin {1 10 100} {{1.0 0.0} {0.5 0.0}}
} -returnCodes error -match glob -result {*do not make a sweep*}

cleanupTests
