# Figures of the OpenROAD flow's logs: slacks of one corner, worst of the corners, route violations

namespace eval ::ingamp::flow {}

# a finite number in ns, which an unconstrained design (1e30 and the like) is not
proc ::ingamp::flow::number {value} {
    if {![regexp {^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $value] || abs($value) > 1e6} {
        error "unreadable value \"$value\""
    }
    return $value
}

# setup and hold slack of one corner, from the lines that flow/sta.tcl prints
proc ::ingamp::flow::corner_slacks {text corner} {
    set slacks {}
    foreach kind {setup hold} {
        set pattern "^corner $corner ${kind}_slack_ns = (.*)$"
        set lines [regexp -all -inline -line $pattern $text]
        if {[llength $lines] != 2} {
            error "expected one $kind slack of corner $corner, found [expr {[llength $lines] / 2}]"
        }
        dict set slacks $kind [number [lindex $lines 1]]
    }
    return $slacks
}

proc ::ingamp::flow::worst {values} {
    if {![llength $values]} {
        error "no values to take the worst of"
    }
    foreach value $values {
        number $value
    }
    return [tcl::mathfunc::min {*}$values]
}

# The detailed router prints its count after every iteration, and the last one stands.
proc ::ingamp::flow::route_violations {text} {
    set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $text]
    if {![llength $counts]} {
        error "the detailed router's log gives no violation count"
    }
    return [scan [lindex $counts end] %d]
}

# violations listed in the detailed router's final report, which is empty when it is clean
proc ::ingamp::flow::report_violations {text} {
    return [llength [regexp -all -inline -line {^violation type: } $text]]
}
