# ingamp sign-off results: values.csv, the [[spec]] rows of the configurations and the pending list

package require Tcl 8.6
package provide ingamp::results 1.0

namespace eval ::ingamp::results {}

proc ::ingamp::results::read_text {path} {
    if {![file isfile $path]} {
        error "results: $path does not exist"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Rows of a sign-off's spec/values.csv as dicts with keys row, where, value, unit, netlist
proc ::ingamp::results::read_values {path} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "results: $path does not start with the header row,where,value,unit,netlist"
    }
    if {[llength $lines] < 2} {
        error "results: $path has no values"
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || [string first \" $line] >= 0} {
            error "results: $path line $number is not five plain fields: $line"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            error "results: $path line $number has an empty row, place or netlist: $line"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "results: $path line $number has \"$value\", not a number"
        }
        lappend records [dict create row $row where $where value $value unit $unit netlist $netlist]
    }
    return $records
}

# One TOML value in the forms that the configurations use: strings, numbers, booleans, and
# arrays or inline tables kept as their text
proc ::ingamp::results::toml_value {text path number} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^([-+0-9.eE_]+)\s*(#.*)?$} $text -> number_text] && [string is double -strict [string map {_ {}} $number_text]]} {
        return [string map {_ {}} $number_text]
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> boolean]} {
        return $boolean
    }
    if {[regexp {^([\[{].*[\]}])\s*(#.*)?$} $text -> compound]} {
        return $compound
    }
    error "results: $path line $number has a value that is not read here: $text"
}

# Opening less closing square brackets
proc ::ingamp::results::open_brackets {text} {
    return [expr {[regexp -all {\[} $text] - [regexp -all {\]} $text]}]
}

# Tables of a configuration file as a list of {header keys}, in file order; the top-level keys
# come first under the header ""
proc ::ingamp::results::read_toml {path} {
    set tables {}
    set header ""
    set keys [dict create]
    set pending_key ""
    set pending_text ""
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number

        # arrays that run over several lines
        if {$pending_key ne ""} {
            append pending_text " " [string trim $line]
            if {[open_brackets $pending_text] == 0} {
                dict set keys $pending_key [toml_value $pending_text $path $number]
                set pending_key ""
            }
            continue
        }

        set trimmed [string trim $line]
        if {$trimmed eq "" || [string index $trimmed 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[([A-Za-z0-9_.]+)\]\]$} $trimmed -> name] || [regexp {^\[([A-Za-z0-9_.]+)\]$} $trimmed -> name]} {
            lappend tables [list $header $keys]
            set header $name
            set keys [dict create]
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.+)$} $trimmed -> key text]} {
            error "results: $path line $number is not read here: $trimmed"
        }
        if {[string index [string trim $text] 0] eq "\[" && [open_brackets $text] > 0} {
            set pending_key $key
            set pending_text $text
            continue
        }
        dict set keys $key [toml_value $text $path $number]
    }
    if {$pending_key ne ""} {
        error "results: $path ends inside the array $pending_key"
    }
    lappend tables [list $header $keys]
    return $tables
}

# [[spec]] rows of the given files, in order, each a dict with at least name and figure
proc ::ingamp::results::read_specs {paths} {
    set specs {}
    foreach path $paths {
        foreach table [read_toml $path] {
            lassign $table header keys
            if {$header ne "spec"} {
                continue
            }
            foreach key {name figure} {
                if {![dict exists $keys $key]} {
                    error "results: a \[\[spec\]\] in $path has no $key"
                }
            }
            lappend specs $keys
        }
    }
    return $specs
}

# Names on signoff/pending, the first word of every line
proc ::ingamp::results::read_pending {path} {
    set names {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend names [lindex [regexp -all -inline {\S+} $line] 0]
        }
    }
    return $names
}

# Values of one row; places and netlists come along
proc ::ingamp::results::row_values {records row} {
    set selected {}
    foreach record $records {
        if {[dict get $record row] eq $row} {
            lappend selected $record
        }
    }
    return $selected
}

proc ::ingamp::results::format_number {value} {
    return [format %.4g $value]
}

proc ::ingamp::results::limit_text {spec} {
    set stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}]
    set low [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set high [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$low ne "" && $high ne ""} {
        set text "$low to $high"
    } elseif {$low ne ""} {
        set text "at least $low"
    } elseif {$high ne ""} {
        set text "at most $high"
    } else {
        return reported
    }
    if {$stretch} {
        append text " (stretch)"
    }
    return $text
}

# Summary of one row over its corners and samples: min, typical, max, unit and source.
# Typical is the tt value without mismatch, or the mean of the tt samples (marked) if the row
# has no such run.
proc ::ingamp::results::summarize {spec records} {
    set name [dict get $spec name]
    set values [row_values $records $name]
    if {[llength $values] == 0} {
        error "results: row $name has no values"
    }
    set numbers {}
    set nominal {}
    set tt_samples {}
    set sources {}
    set units {}
    foreach record $values {
        set value [dict get $record value]
        lappend numbers $value
        set where [dict get $record where]
        if {$where eq "tt"} {
            lappend nominal $value
        } elseif {[string match "tt sample *" $where]} {
            lappend tt_samples $value
        }
        set netlist [dict get $record netlist]
        # signoff names the logic's command benches' netlists "configured"
        set sources_of {layout extracted schematic schematic model model configured logic}
        if {![dict exists $sources_of $netlist]} {
            error "results: row $name has a value from an unknown netlist \"$netlist\""
        }
        set source [dict get $sources_of $netlist]
        if {[lindex [split [dict get $spec figure] .] 0] eq "model"} {
            set source model
        }
        if {$source ni $sources} {
            lappend sources $source
        }
        set unit [dict get $record unit]
        if {$unit ni $units} {
            lappend units $unit
        }
    }
    if {[llength $units] > 1} {
        error "results: row $name has values in several units: $units"
    }
    set spec_unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    if {$spec_unit ne [lindex $units 0]} {
        error "results: row $name is in \"$spec_unit\" but its values are in \"[lindex $units 0]\""
    }

    set sorted [lsort -real $numbers]
    if {[llength $nominal] > 0} {
        set typical [join [lmap value [lsort -real -unique $nominal] {format_number $value}] " / "]
    } elseif {[llength $tt_samples] > 0} {
        set sum 0.0
        foreach value $tt_samples {
            set sum [expr {$sum + $value}]
        }
        set typical "[format_number [expr {$sum / [llength $tt_samples]}]] (tt mean)"
    } else {
        set typical ""
    }
    return [dict create name $name limit [limit_text $spec] \
        min [format_number [lindex $sorted 0]] typical $typical max [format_number [lindex $sorted end]] \
        unit [lindex $units 0] source [join $sources " and "] count [llength $numbers]]
}

# Every row of one configuration: a summary, or a pending mark where the row has no values and
# stands on the pending list. Values of a row that the configuration does not have are an error.
proc ::ingamp::results::configuration_rows {config specs records pending} {
    set names {}
    set rows {}
    foreach spec $specs {
        set name [dict get $spec name]
        lappend names $name
        if {[llength [row_values $records $name]] == 0 && "$config:spec:$name" in $pending} {
            lappend rows [dict create name $name limit [limit_text $spec] min "" typical "" max "" \
                unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}] source "pending" count 0]
            continue
        }
        lappend rows [summarize $spec $records]
    }
    foreach record $records {
        if {[dict get $record row] ni $names} {
            error "results: values.csv of $config has row [dict get $record row], which no \[\[spec\]\] names"
        }
    }
    return $rows
}
