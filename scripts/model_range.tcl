# Refuses every MOS device whose length or finger width lies outside the range of the kit's models

package require Tcl 8.6

namespace eval ::model_range {
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}

    # model: least and greatest L, least and greatest finger width (um), from the model files' headers
    variable ranges {
        sg13_lv_nmos {0.13 10 0.15 10}
        sg13_lv_pmos {0.13 10 0.15 10}
        sg13_hv_nmos {0.45 10 0.30 10}
        sg13_hv_pmos {0.40 10 0.30 10}
    }
}

# SPICE number with an optional scale suffix (10u, 1.9p, 4meg, 0.15m)
proc ::model_range::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value unit]} {
        error "'$text' is not a number"
    }
    set unit [string tolower $unit]
    foreach {suffix scale} $suffixes {
        if {[string match $suffix* $unit]} {
            return [expr {$value * $scale}]
        }
    }
    return [expr {double($value)}]
}

# Lines of a netlist as {number text}, continuations joined onto the line that they continue
proc ::model_range::lines {text} {
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $joined]} {
            lassign [lindex $joined end] first previous
            lset joined end [list $first "$previous [string range $line 1 end]"]
        } else {
            lappend joined [list $number $line]
        }
    }
    return $joined
}

# key=value pairs of a text as a dict with lower-case keys. Values may be {expressions} or
# 'expressions' with spaces in them. Anything left over is an error.
proc ::model_range::assignments {text} {
    set pattern {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s{}'=]+)}
    set found {}
    foreach {whole key value} [regexp -all -inline $pattern $text] {
        dict set found [string tolower $key] $value
    }
    set rest [string trim [regsub -all $pattern $text {}]]
    if {$rest ne ""} {
        error "'$rest' is not a parameter"
    }
    return $found
}

# .param values of a netlist, unevaluated
proc ::model_range::parameters {lines} {
    set params {}
    foreach item $lines {
        lassign $item number line
        if {[regexp -nocase {^\s*\.param\s+(.*)$} $line -> text]} {
            if {[catch {assignments $text} found]} {
                error "line $number: $found"
            }
            set params [dict merge $params $found]
        }
    }
    return $params
}

# Value of a size: a number, a .param name or an expression of both with + - * / and brackets
proc ::model_range::evaluate {text params {seen {}}} {
    set body [string trim $text]
    if {[regexp {^\{(.*)\}$} $body -> inner] || [regexp {^'(.*)'$} $body -> inner]} {
        set body $inner
    }
    set tcl ""
    set rest $body
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp -nocase {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?[a-z]*} $rest token]} {
            append tcl [format %.17g [number $token]]
        } elseif {[regexp {^[A-Za-z_][A-Za-z0-9_]*} $rest token]} {
            set name [string tolower $token]
            if {$name in $seen} {
                error "'$text' refers to itself through $name"
            }
            if {![dict exists $params $name]} {
                error "'$text' uses $token, which no .param of the file defines"
            }
            append tcl "([evaluate [dict get $params $name] $params [list {*}$seen $name]])"
        } elseif {[regexp {^(?:\*\*|[-+*/()])} $rest token]} {
            append tcl " $token "
        } else {
            error "'$text' cannot be evaluated at '$rest'"
        }
        set rest [string range $rest [string length $token] end]
    }
    if {$tcl eq "" || [catch {expr $tcl} value] || ![string is double -strict $value]} {
        error "'$text' cannot be evaluated"
    }
    return [expr {double($value)}]
}

# A MOS line as {name model l finger ng}, sizes in um; {} for any other line; an error for a
# line that names a MOS model but cannot be read whole
proc ::model_range::device {line params} {
    variable ranges
    set words [regexp -all -inline {\S+} $line]
    if {![regexp -nocase {^[xm]} [lindex $words 0]]} {
        return {}
    }
    set named [lsearch -all -inline -regexp $words {(?i)^sg13_(lv|hv)_}]
    if {![llength $named]} {
        return {}
    }
    set model [string tolower [lindex $words 5]]
    if {[llength $named] != 1 || ![dict exists $ranges $model]} {
        error "'[lindex $named 0]' does not follow four terminals as one of the models [join [dict keys $ranges] {, }]"
    }
    regexp {^\s*(?:\S+\s+){6}(.*)$} "$line " -> tail
    set sizes [assignments $tail]
    foreach key {w l} {
        if {![dict exists $sizes $key]} {
            error "no $key"
        }
    }
    set ng 1.0
    if {[dict exists $sizes ng]} {
        set ng [evaluate [dict get $sizes ng] $params]
        if {$ng < 1 || $ng != round($ng)} {
            error "ng=[dict get $sizes ng] is not a whole count of fingers"
        }
    }
    set w [evaluate [dict get $sizes w] $params]
    set l [evaluate [dict get $sizes l] $params]
    return [list [lindex $words 0] $model [expr {$l * 1e6}] [expr {$w * 1e6 / $ng}] [expr {round($ng)}]]
}

# Reasons for every device of a netlist text that is out of range or cannot be read, and the
# count of MOS devices. Each reason starts with the line's number.
proc ::model_range::check {text} {
    variable ranges
    set lines [lines $text]
    set params [parameters $lines]
    set reasons {}
    set count 0
    set subcircuit ""
    set opened 0
    set closed 0
    foreach item $lines {
        lassign $item number line
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set subcircuit $name
            incr opened
            continue
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            set subcircuit ""
            incr closed
            continue
        }
        set name [lindex [regexp -all -inline {\S+} $line] 0]
        if {$subcircuit ne ""} {
            set name $subcircuit.$name
        }
        if {[catch {device $line $params} found]} {
            lappend reasons "$number: $name: cannot be read: $found"
            incr count
            continue
        }
        if {$found eq {}} {
            continue
        }
        incr count
        lassign $found - model l finger
        lassign [dict get $ranges $model] l_min l_max w_min w_max
        foreach {quantity value least greatest} [list l $l $l_min $l_max "finger w" $finger $w_min $w_max] {
            if {$value < $least * (1 - 1e-6)} {
                lappend reasons [format "%d: %s (%s): %s %.4g um is below the model's %g um" $number $name $model $quantity $value $least]
            } elseif {$value > $greatest * (1 + 1e-6)} {
                lappend reasons [format "%d: %s (%s): %s %.4g um is above the model's %g um" $number $name $model $quantity $value $greatest]
            }
        }
    }
    if {$opened == 0 || $opened != $closed} {
        error "the netlist has $opened .subckt and $closed .ends lines"
    }
    return [list $count $reasons]
}

# Checks each file and prints every reason. Returns the count of devices refused.
proc ::model_range::main {paths} {
    set devices 0
    set refused 0
    set broken 0
    foreach path $paths {
        if {[catch {
            set channel [open $path r]
            set text [read $channel]
            close $channel
            check $text
        } result]} {
            puts "$path: $result"
            incr broken
            continue
        }
        lassign $result count reasons
        set lines {}
        foreach reason $reasons {
            puts "$path:$reason"
            lappend lines [lindex [split $reason :] 0]
        }
        set lines [llength [lsort -unique $lines]]
        puts "$path: $count MOS devices, $lines refused"
        incr devices $count
        incr refused $lines
    }
    puts "model_range: $devices MOS devices in [llength $paths] files, $refused refused, $broken files unread"
    return [expr {$refused + $broken}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh scripts/model_range.tcl NETLIST..."
        exit 2
    }
    exit [expr {[::model_range::main $argv] > 0}]
}
