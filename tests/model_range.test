# Model range of every MOS device, checked by scripts/model_range.tcl

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_range.tcl]

# exit status and output lines of one run on cases
proc model_range {args} {
    set paths [lmap case $args {file join $::root tests cases $case}]
    set status [catch {exec [info nameofexecutable] [file join $::root scripts model_range.tcl] {*}$paths} output]
    regsub {\nchild process exited abnormally$} $output {} output
    set lines [lmap line [split $output \n] {string map [list [file join $::root tests cases]/ {}] $line}]
    return [list $status $lines]
}

test range-inside {devices at the ends of the range pass, sizes from expressions and continuations} -body {
    model_range model_range_in.spice
} -result {0 {{model_range_in.spice: 6 MOS devices, 0 refused} {model_range: 6 MOS devices in 1 files, 0 refused, 0 files unread}}}

test range-long {a 10.5 um long device fails with its line, name and length} -body {
    model_range model_range_long.spice
} -result {1 {{model_range_long.spice:5: long.xout (sg13_lv_nmos): l 10.5 um is above the model's 10 um} {model_range_long.spice: 2 MOS devices, 1 refused} {model_range: 2 MOS devices in 1 files, 1 refused, 0 files unread}}}

test range-wide {fingers 10.5 um wide fail, the width read from .param values} -body {
    lindex [model_range model_range_wide.spice] 1 0
} -result {model_range_wide.spice:8: wide.xout (sg13_lv_pmos): finger w 10.5 um is above the model's 10 um}

test range-hv {thick-oxide bounds: NMOS at 0.45 um, PMOS at 0.40 um, fingers at 0.30 um} -body {
    lassign [model_range model_range_hv.spice] status lines
    list $status {*}[lrange $lines 0 2]
} -result {1 {model_range_hv.spice:4: hv.xn_short (sg13_hv_nmos): l 0.4 um is below the model's 0.45 um} {model_range_hv.spice:7: hv.xp_short (sg13_hv_pmos): l 0.35 um is below the model's 0.4 um} {model_range_hv.spice:8: hv.xp_narrow (sg13_hv_pmos): finger w 0.25 um is below the model's 0.3 um}}

test range-garbled {a line with three terminals and a length of an unknown name both fail} -body {
    lassign [model_range model_range_garbled.spice] status lines
    list $status [llength $lines] {*}[lmap line [lrange $lines 0 1] {regexp -inline {^[^:]+:\d+: \S+: cannot be read: [^,]*} $line}]
} -result {1 4 {{model_range_garbled.spice:6: garbled.xthree: cannot be read: 'sg13_lv_nmos' does not follow four terminals as one of the models sg13_lv_nmos}} {{model_range_garbled.spice:7: garbled.xunknown: cannot be read: '{finger_lenght}' uses finger_lenght}}}

test range-missing {a missing file fails, and the other files are still checked} -body {
    lassign [model_range no_such_circuit.spice model_range_long.spice] status lines
    list $status [string match {no_such_circuit.spice: couldn't open*} [lindex $lines 0]] [lindex $lines end]
} -result {1 1 {model_range: 2 MOS devices in 2 files, 1 refused, 1 files unread}}

test range-truncated {a netlist cut before its .ends fails} -body {
    model_range::check ".subckt cut d g s vss\nxn d g s vss sg13_lv_nmos w=1u l=1u"
} -returnCodes error -result {the netlist has 1 .subckt and 0 .ends lines}

test range-extracted {Magic's sizes in metres with a milli suffix, and ng on a merged device} -body {
    lindex [model_range::check ".subckt core a b vss\nX4 vdd a b vss sg13_lv_nmos ad=0.1p w=1.05e-06 l=0.15m ng=7\n.ends core"] 1
} -result {{2: core.X4 (sg13_lv_nmos): l 150 um is above the model's 10 um}}

test range-evaluate {expressions: precedence, brackets and a scale suffix} -body {
    format %.6g [model_range::evaluate {{(a + 2u) * 3 - a / 2}} {a 4u}]
} -result 1.6e-05

test range-fraction {a fraction of a finger fails} -body {
    lindex [model_range::check ".subckt one d g s vss\nxn d g s vss sg13_lv_nmos w=1u l=1u ng=1.5\n.ends one"] 1
} -result {{2: one.xn: cannot be read: ng=1.5 is not a whole count of fingers}}

test range-usage {no arguments is a usage error} -body {
    exec [info nameofexecutable] [file join $root scripts model_range.tcl]
} -returnCodes error -result {usage: tclsh scripts/model_range.tcl NETLIST...}

cleanupTests
