# ingamp loop-gain measures: two-injection combination, crossover and phase margin

package require Tcl 8.6
package provide ingamp::loop 1.0

namespace eval ::ingamp::loop {}

# Loop gain from voltage and current injection (Middlebrook): T = (Tv Ti - 1) / (Tv + Ti + 2)
proc ::ingamp::loop::combine {tv ti} {
    lassign $tv a b
    lassign $ti c d
    set real [expr {$a * $c - $b * $d - 1.0}]
    set imaginary [expr {$a * $d + $b * $c}]
    set denominator_real [expr {$a + $c + 2.0}]
    set denominator_imaginary [expr {$b + $d}]
    set magnitude [expr {$denominator_real ** 2 + $denominator_imaginary ** 2}]
    if {$magnitude == 0} {
        error "loop: Tv + Ti + 2 is zero, so the injections do not determine the loop gain"
    }
    return [list [expr {($real * $denominator_real + $imaginary * $denominator_imaginary) / $magnitude}] \
        [expr {($imaginary * $denominator_real - $real * $denominator_imaginary) / $magnitude}]]
}

# Crossover frequency, phase margin and low-frequency gain of a loop-gain sweep.
# frequencies rise; gains are {real imaginary} pairs. The phase is unwrapped from the first point,
# which must have the loop's negative-feedback sign (positive real part).
proc ::ingamp::loop::margin {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $frequencies] < 2} {
        error "loop: [llength $frequencies] frequencies and [llength $gains] gains do not make a sweep"
    }
    lassign [lindex $gains 0] first_real first_imaginary
    if {!($first_real > 0)} {
        error "loop: the loop gain at [lindex $frequencies 0] Hz is not positive, so the loop does not feed back negatively there"
    }
    set pi [expr {acos(-1)}]
    set previous_phase 0.0
    set previous {}
    set low_db {}
    foreach frequency $frequencies gain $gains {
        lassign $gain real imaginary
        set decibels [expr {20 * log10(hypot($real, $imaginary))}]
        set phase [expr {atan2($imaginary, $real) * 180 / $pi}]
        while {$phase - $previous_phase > 180} {set phase [expr {$phase - 360}]}
        while {$phase - $previous_phase < -180} {set phase [expr {$phase + 360}]}
        if {$low_db eq ""} {
            set low_db $decibels
            if {$decibels <= 0} {
                error "loop: the loop gain is [format %.3g $decibels] dB at [lindex $frequencies 0] Hz, so there is no crossover"
            }
        }
        if {$previous ne "" && $decibels <= 0} {
            lassign $previous f0 db0 phase0
            set share [expr {$db0 / ($db0 - $decibels)}]
            set crossover [expr {exp(log($f0) + $share * (log($frequency) - log($f0)))}]
            set crossing_phase [expr {$phase0 + $share * ($phase - $phase0)}]
            return [list $crossover [expr {180 + $crossing_phase}] $low_db]
        }
        set previous [list $frequency $decibels $phase]
        set previous_phase $phase
    }
    error "loop: the loop gain stays above 0 dB up to [lindex $frequencies end] Hz"
}
