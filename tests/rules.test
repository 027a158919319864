# LU.b and wide-metal spacing measured by layout/rules.py on generated layouts

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set script [file join $root layout rules.py]

# GDS is never committed, so the layouts are drawn afresh into a folder of their own
close [file tempfile folder rules]
file delete $folder
set drawn [catch {exec $python [file join $root tests cases rule_layouts.py] $folder 2>@1} drawn_text]

# exit status and output of one run
proc rules {args} {
    set status 0
    if {[catch {exec $::python $::script {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed"}]
    }
    return [list $status $output]
}

# exit status, both counts and the first listed violation of a case
proc summary {case} {
    lassign [rules [file join $::folder $case.gds] top] status output
    set lu none
    set wide none
    regexp -line {^lu_b_violations = (\d+)$} $output -> lu
    regexp -line {^wide_metal_spacing_violations = (\d+)$} $output -> wide
    set first [lindex [regexp -all -inline -line {^  \S.*$} $output] 0]
    return [list $status $lu $wide [string trim $first]]
}

test rules-setup-1 {the interpreter has klayout.db} -body {
    exec $python -c "import klayout.db"
} -result {}
test rules-setup-2 {the test layouts are drawn} -body {
    list $drawn $drawn_text
} -result {0 {}}

# LU.b
test lu_b-1.1 {N+ area 25 um from the only tie, far corner at 26 um} -body {
    summary lu_25
} -result {1 1 0 {LU.b N+ corner at (27.000, 1.000): 26.00 um from the nearest tie}}
test lu_b-1.2 {N+ area 18 um from the tie is clean} -body {
    summary lu_18
} -result {0 0 0 {}}
test lu_b-1.3 {far corner 20.51 um off the tie's corner, inside the kit's octagon} -body {
    summary lu_diagonal_2051
} -result {1 1 0 {LU.b N+ corner at (15.500, 15.500): 20.51 um from the nearest tie}}
test lu_b-1.4 {far corner 19.45 um off the tie's corner is clean} -body {
    summary lu_diagonal_1945
} -result {0 0 0 {}}
test lu_b-1.5 {a tie without a contact does not count} -body {
    summary lu_uncontacted
} -result {1 1 0 {LU.b N+ corner at (3.000, 0.000): no contacted substrate tie at all}}
test lu_b-1.6 {N+ inside NWell is not checked} -body {
    summary lu_nwell
} -result {0 0 0 {}}
test lu_b-1.7 {two areas beyond reach are both counted} -body {
    lmap case {lu_worst_first lu_worst_last} {lrange [summary $case] 0 2}
} -result {{1 2 0} {1 2 0}}
test lu_b-1.8 {the farther area is listed first in either order} -body {
    lmap case {lu_worst_first lu_worst_last} {
        lindex [regexp -inline {[\d.]+ um} [lindex [summary $case] 3]] 0
    }
} -result {{36.00 um} {36.12 um}}

# wide-metal spacing
test wide-2.1 {Metal2 lines 12 um wide, 0.5 um apart over 12 um} -body {
    summary m2_space_05
} -result {1 0 1 {M2.f space 0.500 um, at least 0.60 um, at (12.250, 16.000)}}
test wide-2.2 {the same lines 0.7 um apart are clean} -body {
    summary m2_space_07
} -result {0 0 0 {}}
test wide-2.3 {Metal1 lines 0.4 um wide, 0.2 um apart over 2 um} -body {
    summary m1_space_020
} -result {1 0 1 {M1.e space 0.200 um, at least 0.22 um, at (0.500, 11.000)}}
test wide-2.4 {the same lines 0.25 um apart are clean} -body {
    summary m1_space_025
} -result {0 0 0 {}}
test wide-2.5 {a 0.2 um line 0.2 um beside a 0.4 um one} -body {
    lrange [summary m1_narrow_neighbour] 0 2
} -result {1 0 1}
test wide-2.6 {a parallel run of exactly 1 um is clean, 1.2 um is not} -body {
    list [lrange [summary m1_run_10] 0 2] [lrange [summary m1_run_12] 0 2]
} -result {{0 0 0} {1 0 1}}
test wide-2.7 {TopMetal2 lines 6 um wide, 4 um apart over 60 um} -body {
    summary tm2_space_4
} -result {1 0 1 {TM2.bR space 4.000 um, at least 5.00 um, at (8.000, 40.000)}}
test wide-2.8 {the same lines 6 um apart are clean} -body {
    summary tm2_space_6
} -result {0 0 0 {}}
test wide-2.9 {the narrower space is listed first in either order} -body {
    lmap case {m2_worst_first m2_worst_last} {
        lindex [regexp -inline {space [\d.]+ um} [lindex [summary $case] 3]] 0
    }
} -result {{space 0.300 um} {space 0.300 um}}
test wide-2.10 {both spaces are counted} -body {
    lmap case {m2_worst_first m2_worst_last} {lrange [summary $case] 0 2}
} -result {{1 0 2} {1 0 2}}

# inputs that must fail and never report a count
proc failure {args} {
    lassign [rules {*}$args] status output
    if {[string match *violations* $output]} {
        return "reported counts: $output"
    }
    return [list $status [lindex [split $output \n] 0]]
}
test input-3.1 {a text file named .gds} -body {
    failure [file join $folder garbled.gds] top
} -match glob -result {2 {rules.py: *garbled.gds: cannot read the layout*}}
test input-3.2 {a layout with no shapes} -body {
    failure [file join $folder empty.gds] top
} -match glob -result {2 {rules.py: *empty.gds: cell top has no Activ*}}
test input-3.3 {a file of zero bytes} -body {
    close [open [file join $folder zero.gds] w]
    failure [file join $folder zero.gds]
} -match glob -result {2 {rules.py: *zero.gds: the file is empty}}
test input-3.4 {a missing file} -body {
    failure [file join $folder absent.gds] top
} -match glob -result {2 {rules.py: *absent.gds: no such file}}
test input-3.5 {a missing top cell} -body {
    failure [file join $folder lu_18.gds] ingamp_core
} -match glob -result {2 {rules.py: *lu_18.gds: no cell named ingamp_core}}
test input-3.6 {no arguments} -body {
    failure
} -result {2 {rules.py: usage: rules.py GDS [TOPCELL]}}
test input-3.7 {the only top cell is taken when none is named} -body {
    lassign [rules [file join $folder lu_25.gds]] status output
    list $status [regexp -line {^lu_b_violations = 1$} $output]
} -result {1 1}

file delete -force $folder
cleanupTests
