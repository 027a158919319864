# Data shaping for the datasheet plots

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib results.tcl]
source [file join $root scripts lib plotdata.tcl]
set cases [file join $root tests cases]

proc record {row where value} {
    return [dict create row $row where $where value $value unit Hz netlist schematic]
}

# corners
test points-corners {nominal runs sit on their corner's index} -body {
    set records [list [record emg tt 2000] [record emg fast 1900] [record emg slow 2100] [record eog tt 19]]
    ingamp::plotdata::corner_points $records emg {tt slow fast}
} -result {{0.0 2000} {2.0 1900} {1.0 2100}}

test points-samples {samples stay within 0.3 of their corner} -body {
    set records {}
    for {set n 1} {$n <= 20} {incr n} {
        lappend records [record emg "slow sample $n" [expr {2000 + $n}]]
    }
    set xs [lmap point [ingamp::plotdata::corner_points $records emg {tt slow fast}] {lindex $point 0}]
    list [expr {[tcl::mathfunc::min {*}$xs] >= 0.7}] [expr {[tcl::mathfunc::max {*}$xs] <= 1.3}] \
        [llength [lsort -unique $xs]]
} -result {1 1 20}

test points-unknown-corner {a corner not in the list is an error} -body {
    ingamp::plotdata::corner_points [list [record emg ss_cold 2000]] emg {tt slow fast}
} -returnCodes error -match glob -result "*ss_cold*not one of*"

test points-garbled-place {a place that is not a corner or sample is an error} -body {
    ingamp::plotdata::corner_points [list [record emg "tt sample x" 2000]] emg {tt slow fast}
} -returnCodes error -match glob -result "*is not a corner*"

test points-missing {rows without values are an error} -body {
    ingamp::plotdata::corner_points [list [record eog tt 19]] emg {tt slow fast}
} -returnCodes error -match glob -result "*no values for emg*"

# harmonic levels
test levels-known {1% and 0.1% harmonics read -40 and -60 dBc, in their own order} -body {
    lmap level [ingamp::plotdata::levels_dbc {{2.0 0} {0.02 1} {0.002 0}}] {
        format "%d %.2f" {*}$level
    }
} -result {{2 -40.00} {3 -60.00}}

test levels-zero {an exact zero is drawn at -200 dBc} -body {
    ingamp::plotdata::levels_dbc {{1.0 0} {0.0 0}}
} -result {{2 -200.0}}

test levels-no-fundamental {a zero fundamental is an error} -body {
    ingamp::plotdata::levels_dbc {{0.0 0} {0.1 0}}
} -returnCodes error -match glob -result "*not a positive amplitude*"

test levels-garbled {a harmonic that is not a number is an error} -body {
    ingamp::plotdata::levels_dbc {{1.0 0} {abc 0}}
} -returnCodes error -match glob -result "*harmonic 2 has amplitude*"

# run source
test source-extracted {a run with the extracted core says so} -body {
    ingamp::plotdata::run_source [file join $cases cells_extracted.spice]
} -result {extracted core, schematic bias and DACs}

test source-schematic {a run with the core's schematic says schematic} -body {
    ingamp::plotdata::run_source [file join $cases cells_schematic.spice]
} -result schematic

test source-no-core {a cells file without the core is an error} -body {
    ingamp::plotdata::run_source [file join $cases cells_empty.spice]
} -returnCodes error -match glob -result "*has no ingamp_core*"

test source-missing {a missing cells file is an error} -body {
    ingamp::plotdata::run_source [file join $cases no_such_cells.spice]
} -returnCodes error -match glob -result "*does not exist*"

# the plot script on a missing or garbled sign-off
test plots-missing-signoff {doc/plots.tcl stops with a clear message when values.csv is missing} -body {
    cd $root
    exec tclsh doc/plots.tcl --signoff [file join $cases no_such_signoff] --from-signoff 1
} -returnCodes error -match glob -result "plots: *no_such_signoff/spec/values.csv does not exist*"

test plots-garbled-signoff {doc/plots.tcl stops on a garbled values.csv} -body {
    cd $root
    exec tclsh doc/plots.tcl --signoff [file join $cases plots_garbled] --from-signoff 1
} -returnCodes error -match glob -result "plots: *not a number*"

cleanupTests
