# Runs every test file of the project; the last line counts them, and any failure exits 1

package require tcltest 2.5
tcltest::configure {*}$argv

# Counts add up over the files instead of being printed and reset by each
set tcltest::testSingleFile false

set root [file dirname [file dirname [file normalize [info script]]]]

# scratch folders of the tests, kept out of the source tree
set scratch [file join $root build tcltest]
file mkdir $scratch
tcltest::configure -tmpdir $scratch
set broken 0
set files [concat [lsort [glob -directory [file join $root tests] *.test]] \
    [lsort [glob -directory [file join $root trim tests] *.test]]]
foreach file $files {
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
puts "tcltest: $passed passed, $failed failed"
exit [expr {$failed > 0}]
