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

# Loop gain of a two-injection record (the wrdata columns frequency, tv_re, tv_im, ti_re, ti_im),
# as {crossover margin low_db}
proc ::ingamp::loop::record_margin {columns} {
    foreach name {frequency tv_re tv_im ti_re ti_im} {
        if {![dict exists $columns $name]} {
            error "loop: the record has no column \"$name\""
        }
    }
    set frequencies [dict get $columns frequency]
    set gains {}
    foreach a [dict get $columns tv_re] b [dict get $columns tv_im] \
            c [dict get $columns ti_re] d [dict get $columns ti_im] {
        if {$a eq "" || $b eq "" || $c eq "" || $d eq ""} {
            error "loop: the record's columns differ in length"
        }
        lappend gains [combine [list $a $b] [list $c $d]]
    }
    return [margin $frequencies $gains]
}

# Printed lines of one reading: the row's figure (pm_deg, or pm_extracted_deg for the variant
# "extracted"), then the same value under a name that carries its mode and code
# (pm_emg_code8_deg), then its crossover and low-frequency loop gain
proc ::ingamp::loop::point_lines {variant mode code crossover margin low_db} {
    if {$mode ni {emg eog}} {
        error "loop: unknown mode \"$mode\" (emg or eog)"
    }
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "loop: code \"$code\" is not 0 to 15"
    }
    set suffix [expr {$variant eq "" ? "" : "_$variant"}]
    set point ${mode}_code$code
    set value [format %.4g $margin]
    return [list "pm${suffix}_deg = $value" "pm${suffix}_${point}_deg = $value" \
        "ugf${suffix}_${point}_hz = [format %.5g $crossover]" \
        "loop_gain${suffix}_${point}_db = [format %.4g $low_db]"]
}

# Printed lines of every mode and code of a loop bench, from the records RUN_MODE_codeCODE.txt
# that its deck wrote in folder (needs wrdata.tcl)
proc ::ingamp::loop::record_lines {folder run variant modes codes} {
    set lines {}
    foreach mode $modes {
        foreach code $codes {
            set columns [ingamp::wrdata::read_wrdata [file join $folder ${run}_${mode}_code$code.txt]]
            lassign [record_margin $columns] crossover margin low_db
            lappend lines {*}[point_lines $variant $mode $code $crossover $margin $low_db]
        }
    }
    return $lines
}

# Readings of a bench's output, as a list of {mode code margin}. Every FIGURE_deg line (pm or
# pm_extracted) must be followed by its tagged copy with the same value, so that each judged
# value has a known point.
proc ::ingamp::loop::printed_margins {figure text} {
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    set readings {}
    set pending {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp "^${figure}_deg = (.*)\$" $line -> value]} {
            if {$pending ne ""} {
                error "loop: $figure = $pending is not followed by its mode and code"
            }
            if {![regexp "^$number\$" $value]} {
                error "loop: \"$line\" does not print a number"
            }
            set pending $value
        } elseif {[regexp "^${figure}_(emg|eog)_code(\[0-9\]+)_deg = (.*)\$" $line -> mode code value]} {
            if {$pending eq ""} {
                error "loop: \"$line\" follows no $figure reading"
            }
            if {$value ne $pending} {
                error "loop: \"$line\" does not repeat the reading $pending before it"
            }
            lappend readings [list $mode [scan $code %d] [expr {double($value)}]]
            set pending {}
        }
    }
    if {$pending ne ""} {
        error "loop: $figure = $pending is not followed by its mode and code"
    }
    if {![llength $readings]} {
        error "loop: no $figure reading was printed"
    }
    return $readings
}

# The reading with the least margin, {mode code margin}
proc ::ingamp::loop::worst {readings} {
    if {![llength $readings]} {
        error "loop: no readings to pick the worst of"
    }
    set worst [lindex $readings 0]
    foreach reading $readings {
        if {[lindex $reading 2] < [lindex $worst 2]} {
            set worst $reading
        }
    }
    return $worst
}
