# ingamp settling measure: time for a signal to reach the value that it holds at the end of an interval

package require Tcl 8.6
package provide ingamp::settling 1.0

namespace eval ::ingamp::settling {}

# Mean of the samples in the last `tail` seconds before `end`
proc ::ingamp::settling::final_value {times values end tail} {
    set sum 0.0
    set count 0
    foreach t $times value $values {
        if {$t >= $end - $tail && $t <= $end} {
            set sum [expr {$sum + $value}]
            incr count
        }
    }
    if {$count < 2} {
        error "settling: only $count samples in the last $tail s before $end s"
    }
    return [expr {$sum / $count}]
}

# Time after `edge` until the signal last lies outside its final value +- tolerance, within the
# interval edge to `end`. The final value is the mean over the last `tail` seconds of the interval,
# and a signal that still moves within that tail has not settled, which is an error.
proc ::ingamp::settling::settling_time {times values edge end tail tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 4} {
        error "settling: [llength $times] times and [llength $values] values do not make a waveform"
    }
    foreach {name value} [list edge $edge end $end tail $tail tolerance $tolerance] {
        if {![string is double -strict $value]} {
            error "settling: $name \"$value\" is not a number"
        }
    }
    if {!($tolerance > 0) || !($tail > 0)} {
        error "settling: tolerance $tolerance and tail $tail must be positive"
    }
    if {$edge < [lindex $times 0] || $end > [lindex $times end] || $edge >= $end} {
        error "settling: the interval $edge to $end s is not inside the record ([lindex $times 0] to [lindex $times end] s)"
    }
    if {$tail > ($end - $edge) / 4.0} {
        error "settling: a tail of $tail s is more than a quarter of the interval $edge to $end s"
    }
    set final [final_value $times $values $end $tail]

    # A slow drift can stay inside the band around its own tail mean, so the tail must also
    # be flat to within half the tolerance.
    set low {}
    set high {}
    foreach t $times value $values {
        if {$t >= $end - $tail && $t <= $end} {
            if {$low eq "" || $value < $low} {
                set low $value
            }
            if {$high eq "" || $value > $high} {
                set high $value
            }
        }
    }
    if {$high - $low > $tolerance / 2.0} {
        error "settling: the signal still drifts by [expr {$high - $low}] in the last $tail s before $end s"
    }

    set last_outside {}
    foreach t $times value $values {
        if {$t >= $edge && $t <= $end && abs($value - $final) > $tolerance} {
            set last_outside $t
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    return [expr {$last_outside - $edge}]
}

# Slowest settling time of several signals over one interval, each with its own tolerance
proc ::ingamp::settling::slowest {times edge end tail signals} {
    if {[llength $signals] == 0 || [llength $signals] % 2} {
        error "settling: signals come as value-list and tolerance pairs"
    }
    set slowest {}
    foreach {values tolerance} $signals {
        set time [settling_time $times $values $edge $end $tail $tolerance]
        if {$slowest eq "" || $time > $slowest} {
            set slowest $time
        }
    }
    return $slowest
}
