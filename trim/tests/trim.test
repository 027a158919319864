package require tcltest 2.5
namespace import ::tcltest::test

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root trim trim.tcl]

# 3.5% per step, ratio 1 at code 8, and the same mirrored about code 8
proc steps {base} {
    set ratios {}
    for {set code 0} {$code < 16} {incr code} {
        lappend ratios [format %.6f [expr {pow($base, $code - 8)}]]
    }
    return $ratios
}
set rising [steps 1.035]
set mirrored [steps [expr {1 / 1.035}]]

# known answers
test trim-1.1 {2150 Hz needs about two steps down} {
    ingamp::trim::choose_code 2150 $rising
} 6
test trim-1.2 {1700 Hz needs about five steps up} {
    ingamp::trim::choose_code 1700 $rising
} 13
test trim-1.3 {on target stays at the start code} {
    ingamp::trim::choose_code 2000 $rising
} 8
test trim-1.4 {a mirrored table mirrors the answer} {
    list [ingamp::trim::choose_code 2150 $mirrored] [ingamp::trim::choose_code 1700 $mirrored]
} {10 3}
test trim-1.5 {log-scale comparison: 1965.75 Hz is nearer 2000 at code 9 on a log scale, at code 8 on a linear one} {
    ingamp::trim::choose_code 1965.75 $rising
} 9
test trim-1.6 {just above both midpoints stays at code 8} {
    ingamp::trim::choose_code 1966.0 $rising
} 8
test trim-1.7 {predicted band edges follow the table} {
    set predicted [ingamp::trim::predict 2150 $rising]
    list [format %.1f [lindex $predicted 8]] [format %.1f [lindex $predicted 6]] [format %.1f [lindex $predicted 15]]
} {2150.0 2007.0 2735.4}
test trim-1.8 {surrounding spaces are accepted} {
    ingamp::trim::choose_code " 2150 " $rising
} 6
test trim-1.9 {uneven table: the nearest entry wins, not the nearest step count} {
    set uneven {0.70 0.74 0.78 0.82 0.86 0.90 0.94 0.985 1.0 1.01 1.02 1.03 1.04 1.05 1.30 1.40}
    list [ingamp::trim::choose_code 1850 $uneven] [ingamp::trim::choose_code 1530 $uneven]
} {13 14}

# parts the table cannot reach
test trim-2.1 {lowest accepted measurement is rejected, not clamped at code 15} -body {
    ingamp::trim::choose_code 1000 $rising
} -returnCodes error -result {trim: part rejected, the band edge measured at code 8 (1000.0 Hz) trims to 1272.3 Hz at code 15, outside 1802 to 2162 Hz}
test trim-2.2 {highest accepted measurement is rejected, not clamped at code 0} -body {
    ingamp::trim::choose_code 4000 $rising
} -returnCodes error -match glob -result {*(4000.0 Hz) trims to 3037.6 Hz at code 0, outside 1802 to 2162 Hz}
test trim-2.3 {3 kHz trims to 2278 Hz at code 0 and is rejected} -body {
    ingamp::trim::choose_code 3000 $rising
} -returnCodes error -match glob -result {*trims to 2278.2 Hz at code 0*}
test trim-2.4 {1.5 kHz still trims into the window at code 15} {
    ingamp::trim::choose_code 1500 $rising
} 15
test trim-2.5 {committed table: 1490 Hz at code 15 stays below the window and is rejected} -body {
    source [file join $::root trim fc_ratio_table.tcl]
    set trimmed [format %.1f [expr {1490 * [lindex $ingamp::trim::fc_ratio 15]}]]
    list [catch {ingamp::trim::choose_code 1490 $ingamp::trim::fc_ratio} message] \
        [string match "*(1490.0 Hz) trims to $trimmed Hz at code 15, outside*" $message]
} -result {1 1}
test trim-2.6 {committed table: 3100 Hz at code 0 stays above the window and is rejected} -body {
    source [file join $::root trim fc_ratio_table.tcl]
    set trimmed [format %.1f [expr {3100 * [lindex $ingamp::trim::fc_ratio 0]}]]
    list [catch {ingamp::trim::choose_code 3100 $ingamp::trim::fc_ratio} message] \
        [string match "*(3100.0 Hz) trims to $trimmed Hz at code 0, outside*" $message]
} -result {1 1}
test trim-2.7 {window edge: 1801 Hz trims to 1802.3 Hz and is kept, 1800 Hz trims to 1801.3 Hz and is rejected} {
    set flat [steps 1.0001]
    list [ingamp::trim::choose_code 1801 $flat] [catch {ingamp::trim::choose_code 1800 $flat}]
} {15 1}
test trim-2.8 {window is the specification's 1700 to 2300 Hz less 6% drift} {
    ingamp::trim::accepted_window
} {1802.0 2162.0}

# refused measurements
test trim-3.1 {missing measurement} -body {
    ingamp::trim::choose_code $rising
} -returnCodes error -match glob -result {wrong # args*measured_hz ratios*}
test trim-3.2 {empty measurement} -body {
    ingamp::trim::choose_code "" $rising
} -returnCodes error -result {trim: no measured band edge was given}
test trim-3.3 {blank measurement} -body {
    ingamp::trim::choose_code "  " $rising
} -returnCodes error -result {trim: no measured band edge was given}
test trim-3.4 {garbled text} -body {
    ingamp::trim::choose_code "2.1e3.5" $rising
} -returnCodes error -match glob -result {*is not a number*}
test trim-3.5 {unit suffix} -body {
    ingamp::trim::choose_code 2.1k $rising
} -returnCodes error -match glob -result {*is not a number*}
test trim-3.6 {hexadecimal} -body {
    ingamp::trim::choose_code 0x800 $rising
} -returnCodes error -match glob -result {*is not a number*}
test trim-3.7 {nan} -body {
    ingamp::trim::choose_code nan $rising
} -returnCodes error -match glob -result {*is not a number*}
test trim-3.8 {inf} -body {
    ingamp::trim::choose_code Inf $rising
} -returnCodes error -match glob -result {*is not a number*}
test trim-3.9 {overflowing exponent} -body {
    ingamp::trim::choose_code 1e999 $rising
} -returnCodes error -match glob -result {*is not a number*}
test trim-3.10 {negative} -body {
    ingamp::trim::choose_code -2000 $rising
} -returnCodes error -match glob -result {*is not positive}
test trim-3.11 {zero} -body {
    ingamp::trim::choose_code 0 $rising
} -returnCodes error -match glob -result {*is not positive}
test trim-3.12 {just below the range} -body {
    ingamp::trim::choose_code 999 $rising
} -returnCodes error -match glob -result {*outside 1000 to 4000 Hz*}
test trim-3.13 {just above the range} -body {
    ingamp::trim::choose_code 4001 $rising
} -returnCodes error -match glob -result {*outside 1000 to 4000 Hz*}
test trim-3.14 {a factor of 1000 off, as from kHz} -body {
    ingamp::trim::choose_code 2.15 $rising
} -returnCodes error -match glob -result {*outside 1000 to 4000 Hz*}

# refused tables
test trim-4.1 {15 entries} -body {
    ingamp::trim::choose_code 2150 [lrange $rising 0 14]
} -returnCodes error -result {trim: the ratio table has 15 entries, not 16}
test trim-4.2 {17 entries} -body {
    ingamp::trim::choose_code 2150 [linsert $rising end 1.3]
} -returnCodes error -result {trim: the ratio table has 17 entries, not 16}
test trim-4.3 {empty table} -body {
    ingamp::trim::choose_code 2150 {}
} -returnCodes error -result {trim: the ratio table has 0 entries, not 16}
test trim-4.4 {not a list} -body {
    ingamp::trim::choose_code 2150 "\{0.9"
} -returnCodes error -result {trim: the ratio table is not a list}
test trim-4.5 {text entry} -body {
    ingamp::trim::choose_code 2150 [lreplace $rising 3 3 abc]
} -returnCodes error -match glob -result {*entry for code 3*not a positive number}
test trim-4.6 {nan entry} -body {
    ingamp::trim::choose_code 2150 [lreplace $rising 12 12 nan]
} -returnCodes error -match glob -result {*entry for code 12*not a positive number}
test trim-4.7 {zero entry} -body {
    ingamp::trim::choose_code 2150 [lreplace $rising 0 0 0]
} -returnCodes error -match glob -result {*entry for code 0*not a positive number}
test trim-4.8 {negative entry} -body {
    ingamp::trim::choose_code 2150 [lreplace $rising 0 0 -0.76]
} -returnCodes error -match glob -result {*entry for code 0*not a positive number}
test trim-4.9 {start code not at ratio 1} -body {
    ingamp::trim::choose_code 2150 [lreplace $rising 8 8 1.01]
} -returnCodes error -match glob -result {*at the start code 8, not 1}
test trim-4.10 {list reversed end to end moves ratio 1 off the start code} -body {
    ingamp::trim::choose_code 2150 [lreverse $rising]
} -returnCodes error -match glob -result {*at the start code 8, not 1}
test trim-4.11 {two entries swapped} -body {
    set swapped [lreplace $rising 10 11 [lindex $rising 11] [lindex $rising 10]]
    ingamp::trim::choose_code 2150 $swapped
} -returnCodes error -result {trim: the ratio table is not strictly monotonic in the code}
test trim-4.12 {flat step} -body {
    ingamp::trim::choose_code 2150 [lreplace $rising 13 13 [lindex $rising 12]]
} -returnCodes error -result {trim: the ratio table is not strictly monotonic in the code}

# table file
test trim-5.1 {table file gives back the ratios to code 8} -body {
    set band_edges {}
    foreach ratio $rising {
        lappend band_edges [expr {2150.0 * $ratio}]
    }
    set text [ingamp::trim::table_text $band_edges]
    set reader [interp create]
    $reader eval $text
    set ratios [$reader eval {set ::ingamp::trim::fc_ratio}]
    interp delete $reader
    list [string match {# Generated by*do not edit.} [lindex [split $text \n] 0]] \
        [lindex $ratios 0] [lindex $ratios 8] [lindex $ratios 15]
} -result {1 0.759412 1.000000 1.272279}
test trim-5.2 {table file from a falling code sweep is refused} -body {
    set band_edges {}
    foreach ratio $rising {
        lappend band_edges [expr {2000.0 * $ratio}]
    }
    ingamp::trim::table_text [lreplace $band_edges 5 5 2500]
} -returnCodes error -result {trim: the ratio table is not strictly monotonic in the code}
test trim-5.3 {table file needs 16 band edges} -body {
    ingamp::trim::table_text {2000 2100}
} -returnCodes error -result {trim: 2 band edges given, not 16}
test trim-5.4 {table file refuses a failed measure} -body {
    ingamp::trim::table_text [lreplace [steps 1.035] 4 4 nan]
} -returnCodes error -match glob -result {*"nan" is not a positive number}

# offset code
# output offset in V against the offset code: a line through zero at `zero`, slope in V per code
proc linear {zero slope code} {
    expr {$slope * ($code - $zero)}
}
# EOG-like: saturating, as the single live unit runs out of current
proc saturating {zero code} {
    expr {0.05 * tanh(($code - $zero) / 6.0)}
}
proc counted {inner code} {
    incr ::readings
    {*}$inner $code
}

test trim-6.1 {falling line through 5.3 picks code 5} {
    dict get [ingamp::trim::choose_offset {linear 5.3 -0.002}] code
} 5
test trim-6.2 {rising line through -7.6 picks code -8} {
    dict get [ingamp::trim::choose_offset {linear -7.6 0.002}] code
} -8
test trim-6.3 {the offset before trim is the reading at code 0, after trim at the chosen code} {
    set result [ingamp::trim::choose_offset {linear 5.3 -0.002}]
    list [format %.4f [dict get $result untrimmed]] [format %.4f [dict get $result offset]]
} {0.0106 0.0006}
test trim-6.4 {saturating curve through 11.4 picks code 11} {
    dict get [ingamp::trim::choose_offset {saturating 11.4}] code
} 11
test trim-6.5 {ends of the range are reachable} {
    list [dict get [ingamp::trim::choose_offset {linear -15.8 -0.001}] code] \
        [dict get [ingamp::trim::choose_offset {linear 14.9 -0.001}] code]
} {-16 15}
test trim-6.6 {at most ten readings} {
    set ::readings 0
    set result [ingamp::trim::choose_offset {counted {linear 2.2 -0.001}}]
    list [dict get $result code] $::readings [dict get $result measurements]
} {2 9 9}
# the carry from -1 to 0 steps back by half a step
proc carry {code} {
    expr {-0.001 * ($code + 0.95) + ($code >= 0 ? 0.0015 : 0)}
}
test trim-6.14 {a step back at a carry: the neighbour of the bisection's pair wins} {
    dict get [ingamp::trim::choose_offset carry] code
} -1
test trim-6.7 {an exact zero stops the search there} {
    dict get [ingamp::trim::choose_offset {linear 3 -0.001}] code
} 3
test trim-6.8 {offset beyond the range is rejected} -body {
    ingamp::trim::choose_offset {linear 20 -0.001}
} -returnCodes error -match glob -result {trim: part rejected, the output offset keeps one sign*}
test trim-6.9 {offset beyond the other end is rejected} -body {
    ingamp::trim::choose_offset {linear -17 0.001}
} -returnCodes error -match glob -result {trim: part rejected, the output offset keeps one sign*}
test trim-6.10 {garbled reading} -body {
    ingamp::trim::choose_offset {apply {{code} {return "0.01V"}}}
} -returnCodes error -match glob -result {*offset code 0 ("0.01V") is not a number in V}
test trim-6.11 {empty reading} -body {
    ingamp::trim::choose_offset {apply {{code} {return ""}}}
} -returnCodes error -match glob -result {*offset code 0 ("") is not a number in V}
test trim-6.12 {reading in mV instead of V} -body {
    ingamp::trim::choose_offset {apply {{code} {expr {-2.0 * ($code - 3)}}}}
} -returnCodes error -match glob -result {*offset code 0 (6.0 V) exceeds the supply*}
test trim-6.13 {a failing measurement stops the trim} -body {
    ingamp::trim::choose_offset {apply {{code} {error "ngspice failed"}}}
} -returnCodes error -result {ngspice failed}

tcltest::cleanupTests
