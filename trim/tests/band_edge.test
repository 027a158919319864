package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib band_edge.tcl]

proc case {name} {
    ingamp::band_edge::read_text [file join $::root tests cases $name]
}
set ok [case band_edge_ok.log]

# measures printed by ngspice
test band_edge-1.1 {values of a good run} {
    set values [ingamp::band_edge::measures $ok {gain_db fc_hz}]
    list [dict get $values gain_db] [dict get $values fc_hz]
} {33.83461 2000.048}
test band_edge-1.2 {only the named measures are taken} {
    dict keys [ingamp::band_edge::measures $ok fc_hz]
} fc_hz
test band_edge-1.3 {failed measure} -body {
    ingamp::band_edge::measures [case band_edge_failed.log] {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz failed}
test band_edge-1.4 {failed measure whose old value is printed later} -body {
    ingamp::band_edge::measures "[case band_edge_failed.log]\nfc_hz = 2.000048e+03\n" {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz failed}
test band_edge-1.5 {ngspice error} -body {
    ingamp::band_edge::measures [case band_edge_error.log] {gain_db fc_hz}
} -returnCodes error -result {ngspice reported: Error on line 73 or its substitute:}
test band_edge-1.6 {missing line} -body {
    ingamp::band_edge::measures [regsub -line {^fc_hz.*$} $ok {}] {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz printed no value}
test band_edge-1.7 {log cut short} -body {
    ingamp::band_edge::measures [string range $ok 0 [string first fc_hz $ok]-1] {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz printed no value}
test band_edge-1.8 {empty log} -body {
    ingamp::band_edge::measures "" {gain_db fc_hz}
} -returnCodes error -result {measure gain_db printed no value}
test band_edge-1.9 {number split by another message} -body {
    ingamp::band_edge::measures [string map {2.000048e+03 "2.00Note: x 0048e+03"} $ok] {gain_db fc_hz}
} -returnCodes error -match glob -result {measure fc_hz printed "2.00Note: x 0048e+03", which is not a number}
test band_edge-1.10 {garbled number} -body {
    ingamp::band_edge::measures [string map {2.000048e+03 2.0000.48e+03} $ok] {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz printed "2.0000.48e+03", which is not a number}
test band_edge-1.11 {nan} -body {
    ingamp::band_edge::measures [string map {2.000048e+03 nan} $ok] {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz printed "nan", which is not a number}
test band_edge-1.12 {empty value} -body {
    ingamp::band_edge::measures [string map {2.000048e+03 ""} $ok] {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz printed "", which is not a number}
test band_edge-1.13 {printed twice} -body {
    ingamp::band_edge::measures "$ok\nfc_hz = 2.1e+03\n" {gain_db fc_hz}
} -returnCodes error -result {measure fc_hz printed 2 values, not one}
test band_edge-1.14 {timestep failure} -body {
    ingamp::band_edge::measures "doAnalyses: TRAN:  Timestep too small; time = 1e-09\n$ok" {gain_db fc_hz}
} -returnCodes error -match glob -result {ngspice reported: *Timestep too small*}

# header at 27 C and 1.2 V
set fast [ingamp::band_edge::read_text [file join $::root tests fixtures signoff_header_fast.spice]]
test band_edge-2.1 {temperature and supply replaced} {
    set lines [split [ingamp::band_edge::retarget_header $fast 27 1.2] \n]
    list [lsearch -all -inline $lines .temp*] [lsearch -all -inline $lines {.param vdd*}]
} {{{.temp 27}} {{.param vdd=1.2}}}
test band_edge-2.2 {process and seed kept} {
    set text [ingamp::band_edge::retarget_header $fast 27 1.2]
    list [regexp -line {^\.lib \S+cornerMOSlv.lib mos_ff$} $text] [regexp -line {^\.lib \S+cornerRES.lib res_bcs$} $text] \
        [regexp -line {^\.option seed=1} $text] [expr {[llength [split $text \n]] == [llength [split $fast \n]]}]
} {1 1 1 1}
test band_edge-2.3 {no temperature line} -body {
    ingamp::band_edge::retarget_header [regsub -line {^\.temp.*$} $fast {}] 27 1.2
} -returnCodes error -result {band edge: the header has 0 .temp and 1 vdd lines, not one of each}
test band_edge-2.4 {supply set twice} -body {
    ingamp::band_edge::retarget_header "$fast.param vdd=1.14\n" 27 1.2
} -returnCodes error -result {band edge: the header has 1 .temp and 2 vdd lines, not one of each}
test band_edge-2.5 {supply set with other parameters} -body {
    ingamp::band_edge::retarget_header [string map {.param\ vdd=1.26 ".param vdd=1.26 vddio=3"} $fast] 27 1.2
} -returnCodes error -match glob -result {*not understood: .param vdd=1.26 vddio=3}

# decks
test band_edge-3.1 {EOG deck at code 5} {
    set text [ingamp::band_edge::deck {/a/header.spice /a/top.spice /a/fixture.spice} eog 5]
    list [lsearch -all -inline [split $text \n] {.param *}] \
        [lsearch -all -inline [split $text \n] {.include *}] \
        [lsearch -all -inline [split $text \n] {ac dec *}] \
        [lsearch -all -inline [split $text \n] {meas *}]
} [list {{.param mode_v=1 code=5}} \
    {{.include "/a/header.spice"} {.include "/a/top.spice"} {.include "/a/fixture.spice"}} \
    {{ac dec 100 0.1 1000}} \
    {{meas ac gain_db find gain_diff at=1} {meas ac fc_hz when gain_drop=-3.0103 fall=1 from=1}}]
test band_edge-3.2 {EMG deck at code 8} {
    set text [ingamp::band_edge::deck {} emg 8]
    list [lsearch -all -inline [split $text \n] {.param *}] \
        [lsearch -all -inline [split $text \n] {ac dec *}] \
        [lsearch -all -inline [split $text \n] {meas ac gain_db *}]
} [list {{.param mode_v=0 code=8}} {{ac dec 100 10 100000}} {{meas ac gain_db find gain_diff at=100}}]
test band_edge-3.3 {bench conditions} {
    set lines [split [ingamp::band_edge::deck {} emg 8] \n]
    list [lsearch -all -inline -regexp $lines {^r\S+ \S+ \S+ 10?k$}] \
        [lsearch -all -inline $lines {vin* ac *}] [lsearch -inline $lines {xdut *}]
} [list {{rinp inp_source inp 10k} {rinn inn_source inn 10k}} \
    {{vinp inp_source 0 dc {vdd/2} ac 0.5} {vinn inn_source 0 dc {vdd/2} ac 0.5 180}} \
    {xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 vdd 0 ingamp}]

# The fixture turns mode_v and code into pin levels; ngspice evaluates it on its own
proc fixture_levels {mode code} {
    set folder [file join [tcltest::temporaryDirectory] fixture_$mode$code]
    file mkdir $folder
    set deck [file join $folder fixture.sp]
    ingamp::band_edge::write_text $deck [join [list "* fixture levels" \
        ".param vdd=1.2 mode_v=$mode code=$code" \
        ".include \"[ingamp::band_edge::fixture_file $::root]\"" \
        "vdd vdd 0 {vdd}" "ribias ibias 0 1meg" \
        "rloadp outp 0 1meg" "rloadn outn 0 1meg" \
        "rmodepin mode 0 1g" "rtrim3pin trim3 0 1g" "rtrim2pin trim2 0 1g" "rtrim1pin trim1 0 1g" "rtrim0pin trim0 0 1g" \
        ".control" "op" "print v(mode) v(trim3) v(trim2) v(trim1) v(trim0)" ".endc" ".end"] \n]\n
    set text [exec ngspice -b $deck 2>@1]
    set levels {}
    foreach pin {mode trim3 trim2 trim1 trim0} {
        if {![regexp "v\\($pin\\) = (\\S+)" $text -> value]} {
            error "fixture: no level for $pin in the ngspice output"
        }
        lappend levels [expr {$value > 0.6 ? 1 : 0}]
    }
    file delete -force $folder
    return $levels
}
test band_edge-3.6 {fixture pins for EOG at code 5, trim3 first} {
    fixture_levels 1 5
} {1 0 1 0 1}
test band_edge-3.7 {fixture pins for EMG at code 12} {
    fixture_levels 0 12
} {0 1 1 0 0}
test band_edge-3.8 {fixture file present} {
    file tail [ingamp::band_edge::fixture_file $::root]
} fixture.spice
test band_edge-3.4 {code out of range} -body {
    ingamp::band_edge::deck {} emg 16
} -returnCodes error -result {band edge: code "16" is not 0 to 15}
test band_edge-3.5 {unknown mode} -body {
    ingamp::band_edge::deck {} ecg 8
} -returnCodes error -result {band edge: unknown mode "ecg" (emg or eog)}
test band_edge-3.6 {missing top level} -body {
    ingamp::band_edge::top_file [file join $root tests cases]
} -returnCodes error -match glob -result {*circuits/ingamp.spice does not exist*}

tcltest::cleanupTests
