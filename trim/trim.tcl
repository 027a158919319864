# Band-edge trim of the ingamp channel from one EMG measurement at the start code

package require Tcl 8.6
package provide ingamp::trim 1.0

namespace eval ::ingamp::trim {
    variable target_hz 2000.0
    variable lowest_hz 1000.0
    variable highest_hz 4000.0
    variable start_code 8
    variable codes 16

    # EMG window of the specification, narrowed by the held-code drift budget
    # (3% gm and 3% varactor over supply and temperature)
    variable window_low_hz 1700.0
    variable window_high_hz 2300.0
    variable drift_budget 0.06

    # offset code, two's complement; 0 is no correction
    variable offset_lowest -16
    variable offset_highest 15
}

# A plain decimal number, so that hex, nan, inf and unit suffixes never pass
proc ::ingamp::trim::is_decimal {text} {
    if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < Inf}]
}

proc ::ingamp::trim::check_measurement {measured_hz} {
    variable lowest_hz
    variable highest_hz

    set value [string trim $measured_hz]
    if {$value eq ""} {
        error "trim: no measured band edge was given"
    }
    if {![is_decimal $value]} {
        error "trim: the measured band edge \"$measured_hz\" is not a number in Hz"
    }
    if {$value <= 0} {
        error "trim: the measured band edge $value Hz is not positive"
    }
    if {$value < $lowest_hz || $value > $highest_hz} {
        error "trim: the measured band edge $value Hz is outside\
            [format %g $lowest_hz] to [format %g $highest_hz] Hz,\
            so the part does not work or the measurement is wrong"
    }
    return [expr {double($value)}]
}

# ratio(code) = fc(code) / fc(start code), strictly monotonic in either direction
proc ::ingamp::trim::check_table {ratios} {
    variable codes
    variable start_code

    if {[catch {llength $ratios} count]} {
        error "trim: the ratio table is not a list"
    }
    if {$count != $codes} {
        error "trim: the ratio table has $count entries, not $codes"
    }
    set code 0
    foreach ratio $ratios {
        if {![is_decimal $ratio] || $ratio <= 0} {
            error "trim: the ratio table's entry for code $code (\"$ratio\") is not a positive number"
        }
        incr code
    }
    if {abs([lindex $ratios $start_code] - 1.0) > 1e-6} {
        error "trim: the ratio table gives [lindex $ratios $start_code] at the start code $start_code, not 1"
    }
    set rising 0
    set falling 0
    for {set code 1} {$code < $codes} {incr code} {
        set step [expr {[lindex $ratios $code] - [lindex $ratios $code-1]}]
        if {$step > 0} {
            incr rising
        } elseif {$step < 0} {
            incr falling
        }
    }
    if {$rising != $codes - 1 && $falling != $codes - 1} {
        error "trim: the ratio table is not strictly monotonic in the code"
    }
    return $ratios
}

# Band edge of every code, predicted from the one at the start code
proc ::ingamp::trim::predict {measured_hz ratios} {
    set measured [check_measurement $measured_hz]
    check_table $ratios
    set predicted {}
    foreach ratio $ratios {
        lappend predicted [expr {$measured * $ratio}]
    }
    return $predicted
}

# Trimmed band edges outside this window could leave the EMG window once the
# code is held at another supply and temperature
proc ::ingamp::trim::accepted_window {} {
    variable window_low_hz
    variable window_high_hz
    variable drift_budget
    return [list [expr {$window_low_hz * (1.0 + $drift_budget)}] \
        [expr {$window_high_hz * (1.0 - $drift_budget)}]]
}

# Code whose predicted band edge is nearest the target on a log scale
proc ::ingamp::trim::choose_code {measured_hz ratios} {
    variable target_hz
    variable start_code

    set predicted [predict $measured_hz $ratios]
    set best_code -1
    set best_distance Inf
    set code 0
    foreach band_edge $predicted {
        set distance [expr {abs(log($band_edge / $target_hz))}]
        if {$distance < $best_distance} {
            set best_code $code
            set best_distance $distance
        }
        incr code
    }

    # a part the table cannot reach is rejected, never clamped to an end code
    lassign [accepted_window] low high
    set trimmed [lindex $predicted $best_code]
    if {$trimmed < $low || $trimmed > $high} {
        error "trim: part rejected, the band edge measured at code $start_code\
            ([format %.1f [check_measurement $measured_hz]] Hz) trims to [format %.1f $trimmed] Hz at\
            code $best_code, outside [format %.0f $low] to [format %.0f $high] Hz"
    }
    return $best_code
}

# Offset code by bisection on the sign of the output offset.
# measure is a command prefix that takes a code and returns the differential
# output in volts with the inputs shorted; it must be monotonic in the code
# except for steps back smaller than one step forward.
# Returns a dict: code, offset at that code, offset at code 0, measurements.
proc ::ingamp::trim::choose_offset {measure} {
    variable offset_lowest
    variable offset_highest

    set count 0
    set measured [dict create]
    foreach code [list 0 $offset_lowest $offset_highest] {
        dict set measured $code [offset_reading $measure $code]
        incr count
    }
    set low_code $offset_lowest
    set high_code $offset_highest
    set low_value [dict get $measured $low_code]
    set high_value [dict get $measured $high_code]
    if {$low_value == $high_value || ($low_value > 0) == ($high_value > 0)} {
        error "trim: part rejected, the output offset keeps one sign over the offset codes\
            ([format %.3g [expr {$low_value * 1e3}]] mV at $low_code,\
            [format %.3g [expr {$high_value * 1e3}]] mV at $high_code)"
    }

    while {$high_code - $low_code > 1} {
        set code [expr {($low_code + $high_code) / 2}]
        if {![dict exists $measured $code]} {
            dict set measured $code [offset_reading $measure $code]
            incr count
        }
        set value [dict get $measured $code]
        if {$value == 0} {
            set low_code $code
            set high_code $code
            break
        }
        if {($value > 0) == ($low_value > 0)} {
            set low_code $code
        } else {
            set high_code $code
        }
    }

    # the neighbours too, since a carry can make the curve step back by a fraction of a step
    set code $low_code
    foreach candidate [list [expr {$low_code - 1}] $high_code [expr {$high_code + 1}]] {
        if {$candidate < $offset_lowest || $candidate > $offset_highest} {
            continue
        }
        if {![dict exists $measured $candidate]} {
            dict set measured $candidate [offset_reading $measure $candidate]
            incr count
        }
        if {abs([dict get $measured $candidate]) < abs([dict get $measured $code])} {
            set code $candidate
        }
    }
    return [dict create code $code offset [dict get $measured $code] \
        untrimmed [dict get $measured 0] measurements $count]
}

proc ::ingamp::trim::offset_reading {measure code} {
    set value [{*}$measure $code]
    if {![is_decimal $value]} {
        error "trim: the output offset at offset code $code (\"$value\") is not a number in V"
    }
    if {abs($value) > 1.5} {
        error "trim: the output offset at offset code $code ($value V) exceeds the supply,\
            so the measurement is wrong"
    }
    return [expr {double($value)}]
}

# Table file, from the band edges measured at every code
# source names the core's netlist and command the generating command line in the header
proc ::ingamp::trim::table_text {band_edges {source {extracted core}} {command {"tclsh trim/make_table.tcl" (make trim-table)}}} {
    variable codes
    variable start_code

    if {[llength $band_edges] != $codes} {
        error "trim: [llength $band_edges] band edges given, not $codes"
    }
    foreach band_edge $band_edges {
        if {![is_decimal $band_edge] || $band_edge <= 0} {
            error "trim: the band edge \"$band_edge\" is not a positive number"
        }
    }
    set start [lindex $band_edges $start_code]
    set ratios {}
    foreach band_edge $band_edges {
        lappend ratios [format %.6f [expr {$band_edge / $start}]]
    }
    check_table $ratios

    set lines [list \
        "# Generated by $command; do not edit." \
        "# EMG band edge against the trim code at tt, 27 C and 1.2 V, $source, as a ratio to\
            [format %.2f $start] Hz at code $start_code" \
        "" \
        "namespace eval ::ingamp::trim \{" \
        "    variable fc_ratio \{"]
    foreach ratio $ratios {
        lappend lines "        $ratio"
    }
    lappend lines "    \}" "\}"
    return "[join $lines \n]\n"
}
