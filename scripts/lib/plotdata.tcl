# ingamp datasheet plot data: sign-off values by corner, harmonic levels and the netlist of a run

package require Tcl 8.6
package provide ingamp::plotdata 1.0

namespace eval ::ingamp::plotdata {}

# Points {x value} of the given rows, x being the corner's index in `corners`. Mismatch samples
# spread over +-0.3 around their corner so that they stay apart.
proc ::ingamp::plotdata::corner_points {records rows corners} {
    set points {}
    foreach record $records {
        if {[dict get $record row] ni $rows} {
            continue
        }
        set where [dict get $record where]
        if {![regexp {^(\S+)(?: sample ([0-9]+))?$} $where -> corner sample]} {
            error "plotdata: \"$where\" is not a corner or a corner's sample"
        }
        set index [lsearch -exact $corners $corner]
        if {$index < 0} {
            error "plotdata: corner $corner of row [dict get $record row] is not one of $corners"
        }
        set x [expr {double($index)}]
        if {$sample ne ""} {
            set x [expr {$index - 0.3 + 0.6 * (($sample * 7) % 20) / 19.0}]
        }
        lappend points [list $x [dict get $record value]]
    }
    if {[llength $points] == 0} {
        error "plotdata: no values for [join $rows {, }]"
    }
    return $points
}

# Harmonic levels {k dBc} for k from 2, from a harmonics list (amplitude and phase, fundamental
# first). A harmonic that reads exactly 0 is drawn at -200 dBc.
proc ::ingamp::plotdata::levels_dbc {harmonics} {
    if {[llength $harmonics] < 2} {
        error "plotdata: levels need the fundamental and at least one harmonic"
    }
    set fundamental [lindex $harmonics 0 0]
    if {![string is double -strict $fundamental] || !($fundamental > 0)} {
        error "plotdata: the fundamental \"$fundamental\" is not a positive amplitude"
    }
    set levels {}
    set k 1
    foreach harmonic [lrange $harmonics 1 end] {
        incr k
        set amplitude [lindex $harmonic 0]
        if {![string is double -strict $amplitude] || $amplitude < 0} {
            error "plotdata: harmonic $k has amplitude \"$amplitude\""
        }
        set level [expr {$amplitude > 0 ? 20 * log10($amplitude / $fundamental) : -200.0}]
        lappend levels [list $k $level]
    }
    return $levels
}

# What a signoff run simulated for the drawn core, from the cells file that it wrote
proc ::ingamp::plotdata::run_source {cells_path} {
    if {![file isfile $cells_path]} {
        error "plotdata: $cells_path does not exist"
    }
    set channel [open $cells_path r]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\* ingamp_core, extracted} $text]} {
        return "extracted core, schematic bias and DACs"
    }
    if {[regexp -line {^\.subckt ingamp_core } $text]} {
        return "schematic"
    }
    error "plotdata: $cells_path has no ingamp_core"
}
