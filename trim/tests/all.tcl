# Runs every trim test file; the last line counts them, and any failure exits 1

package require tcltest 2.5
tcltest::configure {*}$argv

# Counts add up over the files instead of being printed and reset by each
set tcltest::testSingleFile false

set here [file dirname [file normalize [info script]]]
set broken 0
foreach file [lsort [glob -directory $here *.test]] {
    if {[catch {source $file} message]} {
        puts "[file tail $file]: could not run: $message"
        incr broken
    }
}

set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped) + $broken}]
if {$tcltest::numTests(Skipped)} {
    puts "$tcltest::numTests(Skipped) tests were skipped, counted as failed"
}
if {$passed == 0} {
    incr failed
}
puts "trim: $passed passed, $failed failed"
exit [expr {$failed > 0}]
