# ingamp waveform measures: harmonic amplitudes over whole periods, THD, recovery time

package require Tcl 8.6
package provide ingamp::spectrum 1.0

namespace eval ::ingamp::spectrum {
    # resampling density for the DFT
    variable points_per_period 512
}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc ::ingamp::spectrum::read_wrdata {path} {
    if {![file isfile $path]} {
        error "spectrum: waveform file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "spectrum: $path has no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "spectrum: $path has no column names on its first line"
    }
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "spectrum: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "spectrum: $path line $row has \"$value\", not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc ::ingamp::spectrum::column {columns name} {
    if {![dict exists $columns $name]} {
        error "spectrum: no column \"$name\" (there are [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Linear interpolation of a sampled signal at time t; times rise
proc ::ingamp::spectrum::sample_at {times values t start} {
    upvar 1 $start index
    set last [expr {[llength $times] - 1}]
    while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} {
        incr index
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Peak amplitude and phase of harmonics 1..count of f0 over `periods` whole periods ending at
# `stop` (default: the end of the record)
proc ::ingamp::spectrum::harmonics {times values f0 periods count {stop {}}} {
    variable points_per_period
    if {[llength $times] != [llength $values] || [llength $times] < 4} {
        error "spectrum: [llength $times] times and [llength $values] values do not make a waveform"
    }
    if {!($f0 > 0) || $periods < 1 || $count < 1} {
        error "spectrum: f0 $f0, $periods periods and $count harmonics are not a valid request"
    }
    set start_time [lindex $times 0]
    set stop_time [lindex $times end]
    if {$stop ne ""} {
        if {$stop > $stop_time} {
            error "spectrum: the record ends at $stop_time s, before $stop s"
        }
        set stop_time $stop
    }
    set span [expr {$periods / double($f0)}]
    set first [expr {$stop_time - $span}]
    if {$first < $start_time - 1e-12 * $span} {
        error "spectrum: the record ($start_time to $stop_time s) is shorter than $periods periods of $f0 Hz"
    }

    set total [expr {$points_per_period * $periods}]
    set step [expr {$span / $total}]
    set index 0
    set samples {}
    for {set n 0} {$n < $total} {incr n} {
        lappend samples [sample_at $times $values [expr {$first + $n * $step}] index]
    }

    set pi [expr {acos(-1)}]
    set result {}
    for {set k 1} {$k <= $count} {incr k} {
        set real 0.0
        set imaginary 0.0
        set n 0
        foreach value $samples {
            set angle [expr {2 * $pi * $k * $periods * $n / double($total)}]
            set real [expr {$real + $value * cos($angle)}]
            set imaginary [expr {$imaginary - $value * sin($angle)}]
            incr n
        }
        set amplitude [expr {2 * hypot($real, $imaginary) / $total}]
        set phase [expr {atan2($imaginary, $real)}]
        lappend result [list $amplitude $phase]
    }
    return $result
}

# THD in percent from a harmonics list, fundamental first
proc ::ingamp::spectrum::thd_percent {harmonics} {
    if {[llength $harmonics] < 2} {
        error "spectrum: THD needs the fundamental and at least one harmonic"
    }
    set fundamental [lindex $harmonics 0 0]
    if {!($fundamental > 0)} {
        error "spectrum: the fundamental is zero, so THD is undefined"
    }
    set power 0.0
    foreach harmonic [lrange $harmonics 1 end] {
        set power [expr {$power + [lindex $harmonic 0] ** 2}]
    }
    return [expr {100.0 * sqrt($power) / $fundamental}]
}

# Time after `edge` until the signal last lies outside reference +- tolerance; 0 if it never leaves
proc ::ingamp::spectrum::recovery_time {times values edge reference tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "spectrum: [llength $times] times and [llength $values] values do not make a waveform"
    }
    if {$edge < [lindex $times 0] || $edge > [lindex $times end]} {
        error "spectrum: the edge at $edge s is outside the record"
    }
    set last_outside {}
    foreach t $times value $values {
        if {$t >= $edge && abs($value - $reference) > $tolerance} {
            set last_outside $t
        }
    }
    if {$last_outside eq ""} {
        return 0.0
    }
    if {$last_outside == [lindex $times end]} {
        error "spectrum: the signal has not recovered by the end of the record"
    }
    return [expr {$last_outside - $edge}]
}

# Every column restricted to from <= time <= to
proc ::ingamp::spectrum::window {times columns from to} {
    if {$from >= $to} {
        error "spectrum: window $from to $to s is empty"
    }
    set keep {}
    set index 0
    foreach t $times {
        if {$t >= $from && $t <= $to} {
            lappend keep $index
        }
        incr index
    }
    if {[llength $keep] < 4} {
        error "spectrum: the record has [llength $keep] samples between $from and $to s"
    }
    set result {}
    dict for {name values} $columns {
        set selected {}
        foreach index $keep {
            lappend selected [lindex $values $index]
        }
        dict set result $name $selected
    }
    return $result
}

proc ::ingamp::spectrum::mean {values} {
    if {[llength $values] == 0} {
        error "spectrum: the mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# A waveform that the deck wrote in its signoff run folder
proc ::ingamp::spectrum::read_run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "spectrum: SIGNOFF_DIR is not set; signoff runs this script after the deck"
    }
    return [read_wrdata [file join $::env(SIGNOFF_DIR) $name]]
}
