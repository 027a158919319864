# Records of a part's trim, shared by the runs that hold its codes at other supplies

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib trim_record.tcl]

set header "* tt sample 3\n.lib models.lib mos_tt_mismatch\n.option seed=3\n.temp 27\n.param vdd=1.2"
set record [dict create offset_trim {code -3 offset 1e-5 untrimmed 2e-3 measurements 9} \
    step 1.2e-3 operating_points 9 untrimmed 1953.2 code 10]

test trim_record-1.1 {the key is SHA-256 of the texts, each with its length} {
    # sha256 of "0:\n1:a\n" is a known answer of coreutils' sha256sum
    set key [ingamp::trim_record::key "* only a comment" {a}]
    string equal $key [lindex [exec sha256sum << "0:\n1:a\n"] 0]
} 1
test trim_record-1.2 {the run named in the header's comment line does not change the key} {
    expr {[ingamp::trim_record::key $header {cells top}]
        eq [ingamp::trim_record::key [string map {"* tt sample 3" "* tt vdd=1.26 sample 3"} $header] {cells top}]}
} 1
test trim_record-1.3 {another seed, supply, cell text or split of the texts gives another key} {
    set base [ingamp::trim_record::key $header {cells top}]
    list [expr {$base eq [ingamp::trim_record::key [string map {seed=3 seed=4} $header] {cells top}]}] \
        [expr {$base eq [ingamp::trim_record::key [string map {vdd=1.2 vdd=1.26} $header] {cells top}]}] \
        [expr {$base eq [ingamp::trim_record::key $header {cells2 top}]}] \
        [expr {$base eq [ingamp::trim_record::key $header {cellst op}]}]
} {0 0 0 0}

test trim_record-2.1 {a record reads back as written} {
    set folder [makeDirectory trim_record_1]
    set path [ingamp::trim_record::write [ingamp::trim_record::path $folder abc] $record]
    set back [ingamp::trim_record::read $path]
    removeDirectory trim_record_1
    list [dict get $back code] [dict get $back offset_trim code] [dict get $back step] [file tail $path]
} {10 -3 1.2e-3 trim_record_abc.tcl}
test trim_record-2.2 {no record gives an empty dict} {
    dict size [ingamp::trim_record::read [file join [temporaryDirectory] no_such_record.tcl]]
} 0
test trim_record-2.3 {a garbled record fails} -body {
    set folder [makeDirectory trim_record_2]
    set path [makeFile "code 10 step" garbled.tcl $folder]
    try {
        ingamp::trim_record::read $path
    } finally {
        removeDirectory trim_record_2
    }
} -returnCodes error -match glob -result {*garbled*}
test trim_record-2.4 {a record without the band-edge code fails} -body {
    set folder [makeDirectory trim_record_3]
    set path [makeFile [dict remove $record code] short.tcl $folder]
    try {
        ingamp::trim_record::read $path
    } finally {
        removeDirectory trim_record_3
    }
} -returnCodes error -match glob -result {*garbled*}
test trim_record-2.5 {a record short of a field is not written} -body {
    ingamp::trim_record::write [file join [temporaryDirectory] never.tcl] [dict remove $record step]
} -returnCodes error -match glob -result {*must hold*}

cleanupTests
