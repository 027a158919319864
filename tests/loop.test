# Loop-gain measures used by the stb_cmfb and stb_extracted benches

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop.tcl]

# A loop gain A / ((1 + j f/p1) (1 + j f/p2) ...), swept at 50 points per decade
proc sweep {gain poles} {
    set frequencies {}
    set gains {}
    for {set k 0} {$k <= 450} {incr k} {
        set frequency [expr {10 ** (-2 + $k / 50.0)}]
        set real $gain
        set imaginary 0.0
        foreach pole $poles {
            set ratio [expr {$frequency / $pole}]
            set magnitude [expr {1 + $ratio * $ratio}]
            set next_real [expr {($real + $imaginary * $ratio) / $magnitude}]
            set imaginary [expr {($imaginary - $real * $ratio) / $magnitude}]
            set real $next_real
        }
        lappend frequencies $frequency
        lappend gains [list $real $imaginary]
    }
    return [list $frequencies $gains]
}

proc close_to {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test combine-known {Tv = Ti = 2T + 1 gives back T} -body {
    lassign [ingamp::loop::combine {7.0 8.0} {7.0 8.0}] real imaginary
    list [format %.6f $real] [format %.6f $imaginary]
} -result {3.000000 4.000000}

test combine-order {Tv and Ti enter the combination alike, in either order} -body {
    set a [ingamp::loop::combine {12.0 -3.0} {40.0 5.0}]
    set b [ingamp::loop::combine {40.0 5.0} {12.0 -3.0}]
    expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-12 && abs([lindex $a 1] - [lindex $b 1]) < 1e-12}
} -result 1

test combine-undefined {Tv + Ti + 2 = 0 fails} -body {
    ingamp::loop::combine {-1.0 0.5} {-1.0 -0.5}
} -returnCodes error -match glob -result {*do not determine*}

test margin-one-pole {100 with a pole at 10 Hz crosses at 1 kHz with 90.6 degrees} -body {
    lassign [sweep 100.0 {10.0}] frequencies gains
    lassign [ingamp::loop::margin $frequencies $gains] crossover margin low
    list [close_to $crossover 999.95 5] [close_to $margin 90.573 0.05] [close_to $low 40.0 0.01]
} -result {1 1 1}

test margin-two-poles {100 with poles at 10 Hz and 1 kHz: 786 Hz and 52.6 degrees} -body {
    lassign [sweep 100.0 {10.0 1000.0}] frequencies gains
    lassign [ingamp::loop::margin $frequencies $gains] crossover margin
    list [close_to $crossover 786.1 4] [close_to $margin 52.558 0.1]
} -result {1 1}

test margin-unstable {three poles past -180 degrees give a negative margin, not a wrapped one} -body {
    lassign [sweep 1000.0 {1.0 100.0 300.0}] frequencies gains
    lassign [ingamp::loop::margin $frequencies $gains] crossover margin
    list [close_to $crossover 264.83 2] [close_to $margin -20.534 0.2]
} -result {1 1}

test margin-positive-feedback {a loop gain of -100 at low frequency fails} -body {
    lassign [sweep -100.0 {10.0}] frequencies gains
    ingamp::loop::margin $frequencies $gains
} -returnCodes error -match glob -result {*does not feed back negatively*}

test margin-no-crossover {a loop gain that never falls to 0 dB fails} -body {
    lassign [sweep 1e9 {10.0}] frequencies gains
    ingamp::loop::margin $frequencies $gains
} -returnCodes error -match glob -result {*stays above 0 dB*}

test margin-below-unity {a loop gain under 0 dB from the start fails} -body {
    lassign [sweep 0.5 {10.0}] frequencies gains
    ingamp::loop::margin $frequencies $gains
} -returnCodes error -match glob -result {*no crossover*}

test margin-mismatched {frequencies and gains of different lengths fail} -body {
    ingamp::loop::margin {1 10 100} {{1.0 0.0} {0.5 0.0}}
} -returnCodes error -match glob -result {*do not make a sweep*}

# A two-injection record whose Tv and Ti both equal 2T + 1, so that they combine to T
proc record {gain poles} {
    lassign [sweep $gain $poles] frequencies gains
    set columns [dict create frequency $frequencies tv_re {} tv_im {} ti_re {} ti_im {}]
    foreach pair $gains {
        lassign $pair real imaginary
        foreach side {tv ti} {
            dict lappend columns ${side}_re [expr {2 * $real + 1}]
            dict lappend columns ${side}_im [expr {2 * $imaginary}]
        }
    }
    return $columns
}

proc write_record {path columns} {
    set channel [open $path w]
    puts $channel "frequency tv_re tv_im ti_re ti_im"
    foreach f [dict get $columns frequency] a [dict get $columns tv_re] b [dict get $columns tv_im] \
            c [dict get $columns ti_re] d [dict get $columns ti_im] {
        puts $channel "$f $a $b $c $d"
    }
    close $channel
}

test record-known {a two-pole record gives back 786 Hz and 52.6 degrees} -body {
    lassign [ingamp::loop::record_margin [record 100.0 {10.0 1000.0}]] crossover margin low
    list [close_to $crossover 786.1 4] [close_to $margin 52.558 0.1] [close_to $low 40.0 0.01]
} -result {1 1 1}

test record-missing-column {a record without Ti fails} -body {
    set columns [record 100.0 {10.0}]
    dict unset columns ti_im
    ingamp::loop::record_margin $columns
} -returnCodes error -match glob -result {*no column "ti_im"*}

test record-short-column {a record whose columns differ in length fails} -body {
    set columns [record 100.0 {10.0}]
    dict set columns ti_re [lrange [dict get $columns ti_re] 0 end-1]
    ingamp::loop::record_margin $columns
} -returnCodes error -match glob -result {*differ in length*}

test record-lines-known {each mode and code's record gives its own lines, in order} -body {
    source [file join $::root benches lib wrdata.tcl]
    set folder [makeDirectory record_lines]
    write_record [file join $folder run_emg_code0.txt] [record 100.0 {10.0 1000.0}]
    write_record [file join $folder run_emg_code15.txt] [record 10.0 {10.0}]
    set lines [ingamp::loop::record_lines $folder run replica emg {0 15}]
    removeDirectory record_lines
    list [llength $lines] [lindex $lines 1] [lindex $lines 5]
} -result {8 {pm_replica_emg_code0_deg = 52.56} {pm_replica_emg_code15_deg = 95.74}}

test record-lines-missing {a mode or code without its record fails} -body {
    source [file join $::root benches lib wrdata.tcl]
    set folder [makeDirectory record_lines_missing]
    write_record [file join $folder run_emg_code0.txt] [record 100.0 {10.0 1000.0}]
    try {
        ingamp::loop::record_lines $folder run replica {emg eog} 0
    } finally {
        removeDirectory record_lines_missing
    }
} -returnCodes error -match glob -result {*run_eog_code0.txt does not exist*}

test point-lines-known {a reading prints the row's figure, then its mode and code} -body {
    ingamp::loop::point_lines "" emg 8 17412.3 55.7234 20.733
} -result {{pm_deg = 55.72} {pm_emg_code8_deg = 55.72} {ugf_emg_code8_hz = 17412} {loop_gain_emg_code8_db = 20.73}}

test point-lines-extracted {the extracted variant prints pm_extracted_deg} -body {
    lrange [ingamp::loop::point_lines extracted eog 15 900.0 -12.5 30.0] 0 1
} -result {{pm_extracted_deg = -12.5} {pm_extracted_eog_code15_deg = -12.5}}

test point-lines-bad-code {a code outside 0 to 15 fails} -body {
    ingamp::loop::point_lines "" emg 16 1.0 60.0 20.0
} -returnCodes error -match glob -result {*not 0 to 15*}

test point-lines-bad-mode {an unknown mode fails} -body {
    ingamp::loop::point_lines "" ecg 8 1.0 60.0 20.0
} -returnCodes error -match glob -result {*unknown mode*}

test printed-known {printed lines read back as mode, code and margin} -body {
    set text [join [concat {"stb_cmfb: start"} \
        [ingamp::loop::point_lines "" emg 8 17412.3 55.7234 20.7] \
        [ingamp::loop::point_lines "" eog 15 1200.0 87.09 34.7]] \n]
    ingamp::loop::printed_margins pm $text
} -result {{emg 8 55.72} {eog 15 87.09}}

test printed-variant {pm_extracted readings are read apart from pm readings} -body {
    set text [join [concat [ingamp::loop::point_lines "" emg 8 1.0 55.0 20.0] \
        [ingamp::loop::point_lines extracted emg 8 1.0 61.0 20.0]] \n]
    list [ingamp::loop::printed_margins pm $text] [ingamp::loop::printed_margins pm_extracted $text]
} -result {{{emg 8 55.0}} {{emg 8 61.0}}}

test printed-untagged {a pm_deg line without its mode and code fails} -body {
    ingamp::loop::printed_margins pm "pm_deg = 55.7\npm_deg = 60.1\npm_emg_code8_deg = 60.1"
} -returnCodes error -match glob -result {*not followed by its mode and code*}

test printed-last-untagged {a last pm_deg line without its mode and code fails} -body {
    ingamp::loop::printed_margins pm "pm_deg = 60.1\npm_emg_code8_deg = 60.1\npm_deg = 55.7"
} -returnCodes error -match glob -result {*not followed by its mode and code*}

test printed-disagree {a tag that does not repeat the reading fails} -body {
    ingamp::loop::printed_margins pm "pm_deg = 55.7\npm_emg_code8_deg = 60.1"
} -returnCodes error -match glob -result {*does not repeat*}

test printed-garbled {a reading that is not a number fails} -body {
    ingamp::loop::printed_margins pm "pm_deg = 5x5\npm_emg_code8_deg = 5x5"
} -returnCodes error -match glob -result {*does not print a number*}

test printed-none {output without a reading fails} -body {
    ingamp::loop::printed_margins pm "stb_cmfb: nothing"
} -returnCodes error -match glob -result {*no pm reading*}

test worst-both-orders {the least margin is picked in either order} -body {
    list [ingamp::loop::worst {{emg 8 55.7} {emg 15 52.2}}] [ingamp::loop::worst {{emg 15 52.2} {emg 8 55.7}}]
} -result {{emg 15 52.2} {emg 15 52.2}}

# stb_post in the project's root, as signoff runs it
proc post {folder} {
    set here [pwd]
    cd $::root
    try {
        return [exec env SIGNOFF_DIR=$folder tclsh [file join $::root benches stb_post.tcl]]
    } finally {
        cd $here
    }
}

# The post script on a run folder with a record for every mode and code
test post-known {stb_post prints one tagged reading for every mode and code} -setup {
    set folder [makeDirectory stb_post_run]
    foreach mode {emg eog} {
        for {set code 0} {$code <= 15} {incr code} {
            set poles [expr {$mode eq "emg" ? [list 10.0 [expr {1000.0 + 100 * $code}]] : {10.0}}]
            write_record [file join $folder stb_${mode}_code$code.txt] [record 100.0 $poles]
        }
    }
} -body {
    set output [post $folder]
    set readings [ingamp::loop::printed_margins pm $output]
    list [llength $readings] [lindex $readings 0] [ingamp::loop::worst $readings] [lindex $readings end]
} -cleanup {
    removeDirectory stb_post_run
} -result {32 {emg 0 52.56} {emg 0 52.56} {eog 15 90.57}}

test post-missing {stb_post fails when a code's record is missing} -setup {
    set folder [makeDirectory stb_post_gap]
    foreach mode {emg eog} {
        for {set code 0} {$code <= 15} {incr code} {
            if {$mode eq "eog" && $code == 3} continue
            write_record [file join $folder stb_${mode}_code$code.txt] [record 100.0 {10.0}]
        }
    }
} -body {
    post $folder
} -cleanup {
    removeDirectory stb_post_gap
} -returnCodes error -match glob -result {*stb_eog_code3.txt does not exist*}

cleanupTests
