package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::makeDirectory ::tcltest::makeFile ::tcltest::removeDirectory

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
} [list {{.param mode_v=1 code=5 offset=0}} \
    {{.include "/a/header.spice"} {.include "/a/top.spice"} {.include "/a/fixture.spice"}} \
    {{ac dec 100 0.1 1000}} \
    {{meas ac gain_db find gain_diff at=1} {meas ac fc_hz when gain_drop=-3.0103 fall=1 from=1}}]
test band_edge-3.2 {EMG deck at code 8} {
    set text [ingamp::band_edge::deck {} emg 8]
    list [lsearch -all -inline [split $text \n] {.param *}] \
        [lsearch -all -inline [split $text \n] {ac dec *}] \
        [lsearch -all -inline [split $text \n] {meas ac gain_db *}]
} [list {{.param mode_v=0 code=8 offset=0}} {{ac dec 100 10 100000}} {{meas ac gain_db find gain_diff at=100}}]
test band_edge-3.3 {bench conditions} {
    set lines [split [ingamp::band_edge::deck {} emg 8] \n]
    list [lsearch -all -inline -regexp $lines {^r\S+ \S+ \S+ 10?k$}] \
        [lsearch -all -inline $lines {vin* ac *}] [lsearch -inline $lines {xdut *}]
} [list {{rinp inp_source inp 10k} {rinn inn_source inn 10k}} \
    {{vinp inp_source 0 dc {vdd/2} ac 0.5} {vinn inn_source 0 dc {vdd/2} ac 0.5 180}} \
    {xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp}]

# The fixture turns mode_v and code into pin levels; ngspice evaluates it on its own
proc fixture_levels {mode code {offset 0}} {
    set folder [file join [tcltest::temporaryDirectory] fixture_$mode$code$offset]
    file mkdir $folder
    set deck [file join $folder fixture.sp]
    set pins {mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0}
    set lines [list "* fixture levels" \
        ".param vdd=1.2 mode_v=$mode code=$code offset=$offset" \
        ".include \"[ingamp::band_edge::fixture_file $::root]\"" \
        "vdd vdd 0 {vdd}" "ribias ibias 0 1meg" \
        "rloadp outp 0 1meg" "rloadn outn 0 1meg"]
    foreach pin $pins {
        lappend lines "r${pin}pin $pin 0 1g"
    }
    lappend lines ".control" "op" "print [lmap pin $pins {string cat v( $pin )}]" ".endc" ".end"
    ingamp::band_edge::write_text $deck "[join $lines \n]\n"
    set text [exec ngspice -b $deck 2>@1]
    set levels {}
    foreach pin $pins {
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
} {1 0 1 0 1 0 0 0 0 0}
test band_edge-3.7 {fixture pins for EMG at code 12} {
    fixture_levels 0 12
} {0 1 1 0 0 0 0 0 0 0}
test band_edge-3.9 {fixture pins for offset -5, two's complement 11011} {
    lrange [fixture_levels 0 8 -5] 5 end
} {1 1 0 1 1}
test band_edge-3.10 {fixture pins for offset 6 and -16} {
    list [lrange [fixture_levels 0 8 6] 5 end] [lrange [fixture_levels 0 8 -16] 5 end]
} {{0 0 1 1 0} {1 0 0 0 0}}
test band_edge-3.8 {fixture file present} {
    file tail [ingamp::band_edge::fixture_file $::root]
} fixture.spice
test band_edge-3.4 {code out of range} -body {
    ingamp::band_edge::deck {} emg 16
} -returnCodes error -result {band edge: code "16" is not 0 to 15}
test band_edge-3.5 {unknown mode} -body {
    ingamp::band_edge::deck {} ecg 8
} -returnCodes error -result {band edge: unknown mode "ecg" (emg or eog)}
test band_edge-3.11 {missing top level} -body {
    ingamp::band_edge::top_file [file join $root tests cases]
} -returnCodes error -match glob -result {*circuits/ingamp.spice does not exist*}

test band_edge-3.12 {the outputs' DC is read from the AC's own operating point, solved once} {
    set lines [split [ingamp::band_edge::deck {} emg 8] \n]
    list [lsearch -all $lines op] [expr {[lsearch $lines {option keepopinfo}] < [lsearch $lines {ac dec *}]}] \
        [expr {[lsearch $lines {setplot op1}] < [lsearch $lines {let offset_out_v = *}]}]
} {{} 1 1}
# ngspice keeps the AC's operating point as op1: a divider at 0.3 V DC whose AC node reads 0.5
test band_edge-3.13 {ngspice keeps the AC analysis's operating point} {
    set folder [file join [tcltest::temporaryDirectory] keepopinfo]
    file mkdir $folder
    set deck [ingamp::band_edge::write_text [file join $folder keep.sp] [join [list "* kept op" \
        "vdc top 0 dc 1 ac 1" "rup top mid 7k" "rdown mid 0 3k" \
        "vac drive 0 dc 0 ac 1" "rac drive node 1k" "rnode node 0 1k" \
        ".control" "option keepopinfo" "ac lin 1 100 100" \
        "let ac_mid = mag(v(node))" "echo \"ac_node = \$&ac_mid\"" \
        "setplot op1" "echo \"op_mid = \$&v(mid)\"" ".endc" ".end"] \n]\n]
    set text [exec ngspice -b $deck 2>@1]
    file delete -force $folder
    set values [ingamp::band_edge::measures $text {op_mid ac_node}]
    list [format %.3f [dict get $values op_mid]] [format %.3f [dict get $values ac_node]]
} {0.300 0.500}

# every tap that the first guess names is a node of the DAC circuit, and vref is its port
test band_edge-3.14 {the DAC string's first guess names nodes of the DAC circuit} {
    set text [ingamp::band_edge::read_text [file join $root circuits ingamp_dac.spice]]
    set nodes {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+ingamp_dac\s+(.*)$} $line -> ports]} {
            lappend nodes {*}$ports
        } elseif {[regexp {^x\S+\s+(\S+)\s+(\S+)\s+\S+\s+rhigh\M} $line -> a b]} {
            lappend nodes $a $b
        }
    }
    set guess [ingamp::band_edge::string_guess xdut.xdac. xdut.]
    set missing {}
    foreach {-> node} [regexp -all -inline {v\(xdut\.(?:xdac\.)?(\w+)\)} $guess] {
        if {$node ni $nodes} {
            lappend missing $node
        }
    }
    list [llength [regexp -all -inline {v\(} $guess]] $missing
} {15 {}}
test band_edge-3.15 {the first guess is in every band-edge deck, at vdd/2 on vref} {
    set lines [split [ingamp::band_edge::deck {} eog 3] \n]
    regexp {v\(xdut\.vref\)=\{vdd/2\}} [lsearch -inline $lines {.nodeset v(xdut.xdac.tap1)*}]
} 1
test band_edge-3.16 {a first guess on a node that does not exist fails the run} -body {
    ingamp::band_edge::measures "Warning : Nodeset on non-existent node - xdut.xdac.tap99, ignored\ngain_db = 1\n" gain_db
} -returnCodes error -match glob -result {ngspice reported: *non-existent node*}

test band_edge-3.17 {a deck solved from zero has no first guess} {
    list [llength [lsearch -all [split [ingamp::band_edge::deck {} emg 8 {} 0] \n] {.nodeset *}]] \
        [llength [lsearch -all [split [ingamp::band_edge::deck {} emg 8] \n] {.nodeset *}]]
} {0 1}
# lines as ngspice 45 printed them for a held EOG run at slow that found no operating point
test band_edge-3.18 {a log without an operating point is told from one with a failed measure} {
    list [ingamp::band_edge::op_failed "Warning: source stepping failed\nNote: Transient op started\nError: Transient op failed, timestep too small\n\nError: The operating point could not be simulated successfully."] \
        [ingamp::band_edge::op_failed "Note: Dynamic gmin stepping completed\n meas ac fc_hz when gain_drop=-3.010300e+00 fall=1 from=1 failed!"]
} {1 0}

test band_edge-3.19 {a run that found no operating point is named again from zero} {
    set folder [makeDirectory from_zero]
    makeFile "Error: The operating point could not be simulated successfully." held_eog.log $folder
    set name [ingamp::band_edge::from_zero $folder held_eog "ngspice failed" {-code 1}]
    removeDirectory from_zero
    set name
} held_eog_from_zero
test band_edge-3.20 {any other failure is raised again} -body {
    set folder [makeDirectory not_from_zero]
    makeFile " meas ac fc_hz when gain_drop=-3 fall=1 from=1 failed!" held_eog.log $folder
    try {
        ingamp::band_edge::from_zero $folder held_eog "measure fc_hz failed" {-code 1}
    } finally {
        removeDirectory not_from_zero
    }
} -returnCodes error -result {measure fc_hz failed}

# offset and input settings
test band_edge-4.1 {offset and input DC reach the deck} {
    set lines [split [ingamp::band_edge::deck {} eog 8 {offset -3 input_dc 0.00021}] \n]
    list [lsearch -inline $lines {.param *}] [lsearch -inline $lines {vinp *}] [lsearch -inline $lines {echo*}]
} {{.param mode_v=1 code=8 offset=-3} {vinp inp_source 0 dc {vdd/2+0.00021} ac 0.5} {echo "offset_out_v = $&offset_out_v"}}
test band_edge-4.2 {offset deck drives every code, -16 and 15 at the ends with their bits} {
    set lines [split [ingamp::band_edge::offset_deck {} 8] \n]
    set echoes [lsearch -all -inline $lines {echo "offset_out*}]
    set first [lsearch $lines {let offset_out_n16 = *}]
    set last [lsearch $lines {let offset_out_p15 = *}]
    list [llength $echoes] [lindex $echoes 0] [lindex $echoes end] \
        [lrange $lines $first-6 $first-2] [lrange $lines $last-6 $last-2] \
        [lsearch -inline $lines {.param *}]
} [list 32 {echo "offset_out_n16 = $&offset_out_n16"} {echo "offset_out_p15 = $&offset_out_p15"} \
    {{alter voffset4 dc = $supply} {alter voffset3 dc = 0} {alter voffset2 dc = 0} {alter voffset1 dc = 0} {alter voffset0 dc = 0}} \
    {{alter voffset4 dc = 0} {alter voffset3 dc = $supply} {alter voffset2 dc = $supply} {alter voffset1 dc = $supply} {alter voffset0 dc = $supply}} \
    {.param mode_v=1 code=8 offset=0}]
test band_edge-4.3 {offset out of range} -body {
    ingamp::band_edge::deck {} emg 8 {offset 16}
} -returnCodes error -result {band edge: offset code "16" is not -16 to 15}
test band_edge-4.4 {input DC in millivolts by mistake} -body {
    ingamp::band_edge::deck {} emg 8 {input_dc 0.2}
} -returnCodes error -result {band edge: input DC difference "0.2" is not a voltage under 10 mV}
test band_edge-4.5 {garbled input DC} -body {
    ingamp::band_edge::offset_deck {} 8 {input_dc 0.2m}
} -returnCodes error -result {band edge: input DC difference "0.2m" is not a voltage under 10 mV}
test band_edge-4.6 {unknown setting} -body {
    ingamp::band_edge::deck {} emg 8 {offest 1}
} -returnCodes error -result {band edge: unknown setting "offest"}
# readings with their common mode, from a log as the offset deck prints it
proc offset_values {commons} {
    set values [dict create supply_v 1.2]
    for {set offset -16} {$offset <= 15} {incr offset} {
        dict set values [ingamp::band_edge::offset_name $offset] [expr {-0.002 * $offset}]
        dict set values [ingamp::band_edge::common_name $offset] 0.6
    }
    return [dict merge $values $commons]
}
test band_edge-4.8 {readings by code} {
    set outputs [ingamp::band_edge::offset_outputs [offset_values {}] here]
    list [dict size $outputs] [dict get $outputs -16] [dict get $outputs 15]
} {32 0.032 -0.03}
test band_edge-4.9 {a reading with both outputs near ground is refused} -body {
    ingamp::band_edge::offset_outputs [offset_values {common_n11 0.0001}] here
} -returnCodes error -result {the output common mode is 0.000 V with a 1.200 V supply at offset code -11, so the operating point is not valid; here}
test band_edge-4.10 {common mode 149 mV high passes, 151 mV low fails} {
    list [catch {ingamp::band_edge::check_common 0.749 1.2 x}] [catch {ingamp::band_edge::check_common 0.449 1.2 x}]
} {0 1}
test band_edge-4.11 {a missing common-mode reading fails} -body {
    ingamp::band_edge::offset_outputs [dict remove [offset_values {}] common_p3] here
} -returnCodes error -match glob -result {*common_p3*}
test band_edge-4.12 {a sine keeps the electrodes at mid-supply with their DC difference} {
    set lines [split [ingamp::band_edge::deck {} emg 8 {input_dc 0.00023}] \n]
    set circuit [ingamp::band_edge::circuit title {} emg 8 0 0.00023 101.3]
    list [lsearch -inline $lines {vinp *}] [lsearch -inline $circuit {vinp *}] [lsearch -inline $circuit {vinn *}]
} {{vinp inp_source 0 dc {vdd/2+0.00023} ac 0.5} {vinp inp_source 0 sin({vdd/2+0.00023} 0.5m 101.3)} {vinn inn_source 0 sin({vdd/2} 0.5m 101.3 0 0 180)}}
test band_edge-4.7 {offset names} {
    list [ingamp::band_edge::offset_name -16] [ingamp::band_edge::offset_name 0] [ingamp::band_edge::offset_name 15]
} {offset_out_n16 offset_out_p0 offset_out_p15}

tcltest::cleanupTests
