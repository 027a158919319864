# Sizes that the core's layout script reads from the varactor circuit

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set python python3
if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
    set python $::env(PYTHON_EXE)
}
set ::env(KLAYOUT_PATH) [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

set circuit [open [file join $root circuits ingamp_varactor.spice]]
set original [read $circuit]
close $circuit

# Runs the script in a scratch copy whose varactor circuit is text, with a stale GDS in place.
# Returns the exit status, whether a GDS is left and the output.
proc draw {text} {
    close [file tempfile folder layout]
    file delete $folder
    file mkdir [file join $folder circuits] [file join $folder layout] [file join $folder build gds]
    file copy [file join $::root layout ingamp_core.py] [file join $folder layout]
    set channel [open [file join $folder circuits ingamp_varactor.spice] w]
    puts -nonewline $channel $text
    close $channel
    set gds [file join $folder build gds ingamp_core.gds]
    close [open $gds w]
    set status 0
    set here [pwd]
    cd $folder
    if {[catch {exec $::python layout/ingamp_core.py 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "failed"}]
    }
    cd $here
    set left [file exists $gds]
    file delete -force $folder
    return [list $status $left $output]
}

test sizes-read {finger counts and MIM sides come from the circuit's .param lines} -body {
    set text [regsub -line {^\.param varactor_cl_fingers=.*$} $original {.param varactor_cl_fingers=1000}]
    set text [regsub -line {^\.param varactor_ch_fingers=.*$} $text {.param varactor_ch_fingers=100}]
    set text [regsub -line {^\.param mim_ch_width=.*$} $text {.param mim_ch_width=90u}]
    set text [regsub -line {^\.param mim_ch_length=.*$} $text {.param mim_ch_length=80u}]
    set text [regsub -line {^\.param mim_cl_width=.*$} $text {.param mim_cl_width=250u}]
    set text [regsub -line {^\.param mim_cl_length=.*$} $text {.param mim_cl_length=250u}]
    lassign [draw $text] status left output
    regexp {varactor rows: (\d+) of (\d+) fingers} $output -> rows fingers
    regexp {gate_ch_n (\d+)} $output -> ch_mim
    list $status $left $rows $fingers [expr {abs($ch_mim - 90 * 80) < 0.01 * 90 * 80}]
} -result {0 1 20 110 1}

test sizes-missing {a finger count missing from the circuit stops the script before any GDS} -body {
    lassign [draw [regsub -line {^\.param varactor_cl_fingers=.*$} $original {}]] status left output
    list $status $left [regexp {has no \.param varactor_cl_fingers; no GDS written} $output]
} -result {1 0 1}

test sizes-garbled {a MIM side that is no number stops the script before any GDS} -body {
    lassign [draw [regsub -line {^\.param mim_cl_width=.*$} $original {.param mim_cl_width=wide}]] status left output
    list $status $left [regexp {'wide' is not a number; no GDS written} $output]
} -result {1 0 1}

test sizes-fraction {a finger count that is not whole stops the script} -body {
    lassign [draw [regsub -line {^\.param varactor_ch_fingers=.*$} $original {.param varactor_ch_fingers=150.5}]] status left output
    list $status $left [regexp {not a whole number of fingers} $output]
} -result {1 0 1}

test sizes-no-circuit {a missing varactor circuit stops the script} -body {
    close [file tempfile folder layout]
    file delete $folder
    file mkdir [file join $folder layout]
    file copy [file join $root layout ingamp_core.py] [file join $folder layout]
    set here [pwd]
    cd $folder
    set status [catch {exec $python layout/ingamp_core.py 2>@1} output]
    cd $here
    file delete -force $folder
    list $status [regexp {ingamp_varactor.spice does not exist} $output]
} -result {1 1}

cleanupTests
