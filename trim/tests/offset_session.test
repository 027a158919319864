package require tcltest 2.5
namespace import ::tcltest::test ::tcltest::makeDirectory

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib band_edge.tcl]
source [file join $root trim trim.tcl]
set cases [file join $root tests cases]

# resistor stand-in whose output offset crosses zero at offset code 5.34
proc stand_in {channel} {
    list [file join $::cases offset_header.spice] [file join $::cases $channel] \
        [ingamp::band_edge::fixture_file $::root]
}

proc session_trim {folder includes} {
    set session [ingamp::band_edge::offset_session $folder session $includes 8]
    try {
        set chosen [ingamp::trim::choose_offset [list ingamp::band_edge::offset_reading $session]]
        return [list $chosen [ingamp::band_edge::offset_readings $session]]
    } finally {
        ingamp::band_edge::offset_close $session
    }
}

# readings that a session log printed, by offset code
proc logged_readings {text} {
    set names [regexp -all -inline -line {^offset_out_[np][0-9]+(?= = )} $text]
    set readings [dict create]
    dict for {name value} [ingamp::band_edge::measures $text $names] {
        regexp {_([np])([0-9]+)$} $name -> sign magnitude
        dict set readings [expr {$sign eq "n" ? -$magnitude : $magnitude}] $value
    }
    return $readings
}

# one ngspice session on the stand-in
test offset_session-1.1 {the session picks the full sweep's code from nine operating points} -body {
    set folder [makeDirectory offset_session_1]
    set includes [stand_in offset_channel.spice]
    set sweep [ingamp::trim::choose_offset [list dict get \
        [ingamp::band_edge::offset_run $folder sweep $includes 8]]]
    lassign [session_trim $folder $includes] chosen readings
    list [dict get $sweep code] [dict get $chosen code] [dict size $readings]
} -result {5 5 9}
test offset_session-1.2 {each session reading equals the full sweep's at that code} -body {
    set folder [makeDirectory offset_session_2]
    set includes [stand_in offset_channel.spice]
    set sweep [ingamp::band_edge::offset_run $folder sweep $includes 8]
    lassign [session_trim $folder $includes] chosen readings
    set worst 0
    dict for {code value} $readings {
        set worst [expr {max($worst, abs($value - [dict get $sweep $code]))}]
    }
    expr {$worst < 1e-9}
} -result 1
test offset_session-1.3 {one code step moves the output by 1.18 mV, falling} -body {
    set folder [makeDirectory offset_session_3]
    lassign [session_trim $folder [stand_in offset_channel.spice]] chosen readings
    set step [expr {[dict get $readings 6] - [dict get $readings 5]}]
    expr {$step < -1.1e-3 && $step > -1.3e-3}
} -result 1
test offset_session-1.4 {a code already solved is not solved again} -body {
    set folder [makeDirectory offset_session_4]
    set session [ingamp::band_edge::offset_session $folder again [stand_in offset_channel.spice] 8]
    try {
        set first [ingamp::band_edge::offset_reading $session 5]
        set second [ingamp::band_edge::offset_reading $session 5]
    } finally {
        ingamp::band_edge::offset_close $session
    }
    set log [ingamp::band_edge::read_text [file join $folder again.log]]
    list [expr {$first == $second}] [llength [regexp -all -inline -line {^offset_out_p5 = } $log]]
} -result {1 1}
test offset_session-1.5 {the session deck carries the input DC and no analysis} {
    set lines [split [ingamp::band_edge::session_deck {} 8 {input_dc 0.00023}] \n]
    list [lsearch -inline $lines {vinp *}] [lsearch -inline $lines {.param *}] \
        [lsearch -all -inline -regexp $lines {^\.(control|op|tran|ac)}]
} {{vinp inp_source 0 dc {vdd/2+0.00023} ac 0.5} {.param mode_v=1 code=8 offset=0} {}}

test offset_session-1.6 {after its first code the session solves from that code's solution} -body {
    set folder [makeDirectory offset_session_9]
    session_trim $folder [stand_in offset_channel.spice]
    set log [ingamp::band_edge::read_text [file join $folder session.log]]
    set guess [ingamp::band_edge::read_text [file join $folder session_guess.spice]]
    list [llength [regexp -all -inline -line {^Circuit: } $log]] \
        [regexp -line {^\.nodeset v\(xdut\.vref\)=0\.6$} $guess] \
        [regexp {v\(offset[0-4](_d)?\)} $guess] \
        [regexp {\.include "[^"]*session_guess\.spice"} \
            [ingamp::band_edge::read_text [file join $folder session_warm.sp]]]
} -result {2 1 0 1}

# the first guess from a solved code
set solved_text {* Intermediate Transient Solution
* Circuit: * ingamp output offset
.ic v(vdd) = 1.2
.ic v(offset4_d) = 1.2
.ic v(offset4) = 1.19999
.ic v(offset3_d) = 0
.ic v(offset3) = 9.5e-09
.ic v(offset2) = 0
.ic v(offset1) = 1.2
.ic v(offset0) = 0
.ic v(xdut.xoffset.select4) = 1.2
.ic v(xdut.xoffset.select4_b) = 8.7e-08
.ic v(xdut.xoffset.drain4) = 0.93857
.ic v(xdut.xcore.n12) = -2.5e-3
}
test offset_session-4.1 {the guess keeps every node but those that the offset code drives} {
    ingamp::band_edge::solution_guess $solved_text
} ".nodeset v(vdd)=1.2\n.nodeset v(xdut.xoffset.drain4)=0.93857\n.nodeset v(xdut.xcore.n12)=-2.5e-3\n"
test offset_session-4.2 {solved voltages without all five offset pins fail} -body {
    ingamp::band_edge::solution_guess [string map {".ic v(offset2) = 0\n" ""} $solved_text]
} -returnCodes error -result {band edge: the solved node voltages hold 4 of the five offset pins}
test offset_session-4.3 {a garbled solved voltage fails} -body {
    ingamp::band_edge::solution_guess [string map {"= 0.93857" "= nan"} $solved_text]
} -returnCodes error -result {band edge: unparsed line in the solved node voltages: ".ic v(xdut.xoffset.drain4) = nan"}
test offset_session-4.4 {no solved voltages fail} -body {
    ingamp::band_edge::solution_guess ""
} -returnCodes error -result {band edge: the solved node voltages hold 0 of the five offset pins}

# failures
test offset_session-2.1 {outputs at ground fail as an invalid operating point} -body {
    set folder [makeDirectory offset_session_5]
    session_trim $folder [stand_in offset_channel_rail.spice]
} -returnCodes error -match glob -result {the output common mode is 0.000 V with a 1.200 V supply at offset code 0,\
    so the operating point is not valid; see */session.log}
test offset_session-2.2 {a channel that ngspice cannot load fails, and its log says why} -body {
    set folder [makeDirectory offset_session_6]
    set includes [stand_in no_such_channel.spice]
    set failed [catch {ingamp::band_edge::offset_session $folder missing $includes 8} message]
    list $failed [string match {ngspice ended before it finished its commands; see *} $message] \
        [string match {*Could not find include file*no_such_channel.spice*} \
            [ingamp::band_edge::read_text [file join $folder missing.log]]]
} -result {1 1 1}
test offset_session-2.3 {a code outside the range is refused} -body {
    set folder [makeDirectory offset_session_7]
    set session [ingamp::band_edge::offset_session $folder range [stand_in offset_channel.spice] 8]
    try {
        ingamp::band_edge::offset_reading $session 16
    } finally {
        ingamp::band_edge::offset_close $session
    }
} -returnCodes error -result {band edge: offset code "16" is not -16 to 15}
test offset_session-2.4 {a closed session is refused} -body {
    set folder [makeDirectory offset_session_8]
    set session [ingamp::band_edge::offset_session $folder closed [stand_in offset_channel.spice] 8]
    ingamp::band_edge::offset_close $session
    ingamp::band_edge::offset_reading $session 0
} -returnCodes error -match glob -result {band edge: no open offset session "*"}

# parts of the extracted channel recorded both ways by scripts/record_offset_sweeps.tcl
foreach {part expected} {tt 0 tt_3sigma 10 slow_sample_1 3 slow_3sigma_sample_2 6} {
    test offset_session-3.$part "$part: the session's readings pick the full sweep's code" -body {
        set sweep_text [ingamp::band_edge::read_text [file join $cases offset_sweep_$part.log]]
        set names supply_v
        foreach offset [ingamp::band_edge::offset_codes] {
            lappend names [ingamp::band_edge::offset_name $offset] [ingamp::band_edge::common_name $offset]
        }
        set sweep [ingamp::band_edge::offset_outputs [ingamp::band_edge::measures $sweep_text $names] $part]
        set session [logged_readings \
            [ingamp::band_edge::read_text [file join $cases offset_session_$part.log]]]
        set worst 0
        dict for {code value} $session {
            set worst [expr {max($worst, abs($value - [dict get $sweep $code]))}]
        }
        set swept [dict get [ingamp::trim::choose_offset [list dict get $sweep]] code]
        set chosen [dict get [ingamp::trim::choose_offset [list dict get $session]] code]
        list [expr {$swept == $chosen}] [expr {$worst < 1e-6}] [expr {[dict size $session] <= 11}] \
            [expr {$chosen == $expected}]
    } -result {1 1 1 1}
}
test offset_session-3.garbled {a garbled recorded reading fails} -body {
    logged_readings [ingamp::band_edge::read_text [file join $cases offset_session_garbled.log]]
} -returnCodes error -result {measure offset_out_p1 printed "-0.0080328.7", which is not a number}
test offset_session-3.missing {a missing recorded log fails} -body {
    ingamp::band_edge::read_text [file join $cases offset_session_none.log]
} -returnCodes error -match glob -result {couldn't open *offset_session_none.log*}

tcltest::cleanupTests
