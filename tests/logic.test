# Icarus runs and figures of the logic bench

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib logic.tcl]

# scratch folder in the system's temporary area
close [file tempfile folder logic]
file delete $folder
file mkdir $folder
set cases [file join $root tests cases]

# reset test on the design and on broken copies
test logic-reset-1 {the design leaves no output unknown after reset} -body {
    ingamp::logic::reset_test $root [file join $root logic ingamp_ctrl.sv] $folder
} -result 0

test logic-reset-2 {an undriven mode output counts as one unknown bit} -body {
    ingamp::logic::reset_test $root [file join $cases ctrl_mode_undriven.sv] $folder
} -result 1

test logic-reset-3 {an offset register without reset counts as five unknown bits} -body {
    ingamp::logic::reset_test $root [file join $cases ctrl_offset_unreset.sv] $folder
} -result 5

test logic-reset-4 {a missing design fails} -body {
    ingamp::logic::reset_test $root [file join $folder nothing.sv] $folder
} -returnCodes error -match glob -result {*nothing.sv is missing}

test logic-reset-5 {a design that does not compile fails} -body {
    set garbled [file join $folder garbled.sv]
    set channel [open $garbled w]
    puts $channel "module ingamp_ctrl (input logic clk\nendmodule"
    close $channel
    ingamp::logic::reset_test $root $garbled $folder
} -returnCodes error -match glob -result {iverilog failed on *}

# figures printed by the testbenches
test logic-figure-1 {a count is read from its line} -body {
    ingamp::logic::figure "checks = 12\nfailures = 3\n" failures
} -result 3

test logic-figure-2 {a missing line fails} -body {
    ingamp::logic::figure "checks = 12\n" failures
} -returnCodes error -result {expected one line "failures = N", found 0}

test logic-figure-3 {a garbled count fails} -body {
    ingamp::logic::figure "failures = many\n" failures
} -returnCodes error -result {unreadable line "failures = many"}

test logic-figure-4 {a repeated line fails} -body {
    ingamp::logic::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -result {expected one line "failures = N", found 2}

test logic-failures-1 {listed failures are counted} -body {
    ingamp::logic::failures "FAIL 10 ns: one\nFAIL 20 ns: two\nchecks = 3000\nfailures = 2\n"
} -result 2

test logic-failures-2 {a count that disagrees with the listed failures fails} -body {
    ingamp::logic::failures "FAIL 10 ns: one\nchecks = 3000\nfailures = 0\n"
} -returnCodes error -result {the testbench counts 0 failures but lists 1}

test logic-failures-3 {a run cut short fails} -body {
    ingamp::logic::failures "checks = 120\nfailures = 0\n"
} -returnCodes error -match glob -result {the testbench made 120 checks, fewer than *}

file delete -force $folder
cleanupTests
