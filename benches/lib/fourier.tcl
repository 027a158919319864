# Tables that ngspice's fourier command prints in a run's log

package require Tcl 8.6
package provide ingamp::fourier 1.0

namespace eval ::ingamp::fourier {}

proc ::ingamp::fourier::number {text what} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]
            || !(abs(double($text)) < Inf)} {
        error "fourier: $what \"$text\" is not a number"
    }
    return [expr {double($text)}]
}

# THD in percent and the harmonic table (frequency, magnitude, phase in degrees from
# harmonic 0 up) of the one analysis of vector `name` in the log text
proc ::ingamp::fourier::analysis {text name} {
    set lines [split $text \n]
    set starts [lsearch -all -regexp $lines "^\\s*Fourier analysis for [string map {( \\( ) \\) . \\.} $name]:\\s*\$"]
    if {[llength $starts] == 0} {
        error "fourier: the log has no analysis of $name"
    }
    if {[llength $starts] > 1} {
        error "fourier: the log has [llength $starts] analyses of $name, not one"
    }
    set index [lindex $starts 0]

    set summary [lindex $lines [incr index]]
    if {![regexp {No\. Harmonics:\s*(\S+),\s*THD:\s*(\S+)\s*%} $summary -> count thd]} {
        error "fourier: the summary line of $name is not understood: [string trim $summary]"
    }
    if {![string is integer -strict $count] || $count < 3} {
        error "fourier: $name has \"$count\" harmonics, too few for a THD"
    }
    set thd [number $thd "THD of $name"]

    # the column titles and their rule, then one row for each harmonic
    while {[incr index] < [llength $lines] && ![regexp {^\s*-+\s+-+} [lindex $lines $index]]} {}
    set harmonics {}
    for {set k 0} {$k < $count} {incr k} {
        set fields [regexp -all -inline {\S+} [lindex $lines [incr index]]]
        if {[llength $fields] != 6 || [lindex $fields 0] ne $k} {
            error "fourier: harmonic $k of $name is missing or garbled: [string trim [lindex $lines $index]]"
        }
        lappend harmonics [list [number [lindex $fields 1] "frequency of harmonic $k"] \
            [number [lindex $fields 2] "magnitude of harmonic $k"] \
            [number [lindex $fields 3] "phase of harmonic $k"]]
    }
    if {!([lindex $harmonics 1 1] > 0)} {
        error "fourier: $name has no fundamental"
    }
    return [dict create thd_pct $thd harmonics $harmonics]
}

# Peak amplitude of the fundamental
proc ::ingamp::fourier::fundamental {analysis} {
    return [lindex [dict get $analysis harmonics] 1 1]
}

proc ::ingamp::fourier::read_log {path} {
    if {![file isfile $path]} {
        error "fourier: the log $path does not exist"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# The log of the deck that a post script follows in its signoff run folder
proc ::ingamp::fourier::run_log {} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "fourier: SIGNOFF_DIR is not set; signoff runs this script after the deck"
    }
    return [read_log [file join $::env(SIGNOFF_DIR) run.log]]
}
