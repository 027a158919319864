# ingamp waveform measures: ngspice wrdata records, windows, means, recovery time

package require Tcl 8.6
package provide ingamp::wrdata 1.0

namespace eval ::ingamp::wrdata {}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc ::ingamp::wrdata::read_wrdata {path} {
    if {![file isfile $path]} {
        error "wrdata: waveform file $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    if {[llength $lines] < 2} {
        error "wrdata: $path has no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} {
        error "wrdata: $path has no column names on its first line"
    }
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "wrdata: $path line $row has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "wrdata: $path line $row has \"$value\", not a number"
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc ::ingamp::wrdata::column {columns name} {
    if {![dict exists $columns $name]} {
        error "wrdata: no column \"$name\" (there are [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Time after `edge` until the signal last lies outside reference +- tolerance; 0 if it never leaves
proc ::ingamp::wrdata::recovery_time {times values edge reference tolerance} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "wrdata: [llength $times] times and [llength $values] values do not make a waveform"
    }
    if {$edge < [lindex $times 0] || $edge > [lindex $times end]} {
        error "wrdata: the edge at $edge s is outside the record"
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
        error "wrdata: the signal has not recovered by the end of the record"
    }
    return [expr {$last_outside - $edge}]
}

# Every column restricted to from <= time <= to
proc ::ingamp::wrdata::window {times columns from to} {
    if {$from >= $to} {
        error "wrdata: window $from to $to s is empty"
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
        error "wrdata: the record has [llength $keep] samples between $from and $to s"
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

proc ::ingamp::wrdata::mean {values} {
    if {[llength $values] == 0} {
        error "wrdata: the mean of no values"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# A waveform that the deck wrote in its signoff run folder
proc ::ingamp::wrdata::read_run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "wrdata: SIGNOFF_DIR is not set; signoff runs this script after the deck"
    }
    return [read_wrdata [file join $::env(SIGNOFF_DIR) $name]]
}
