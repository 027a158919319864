# Figures of the flow bench: corner slacks, worst of the corners, route violations

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib flow.tcl]

set slow_log {[INFO RCX-0045] Extract 94 nets
Warning: There is 1 input port missing set_input_delay.
corner slow setup_slack_ns = 19.0823
corner slow hold_slack_ns = 0.4610
}

test flow-corner-1 {both slacks of a corner are read} -body {
    ingamp::flow::corner_slacks $slow_log slow
} -result {setup 19.0823 hold 0.4610}

test flow-corner-2 {another corner's lines are not taken} -body {
    ingamp::flow::corner_slacks $slow_log fast
} -returnCodes error -result {expected one setup slack of corner fast, found 0}

test flow-corner-3 {an unconstrained slack fails} -body {
    ingamp::flow::corner_slacks "corner fast setup_slack_ns = 1e+30\ncorner fast hold_slack_ns = 0.2\n" fast
} -returnCodes error -result {unreadable value "1e+30"}

test flow-corner-4 {a garbled slack fails} -body {
    ingamp::flow::corner_slacks "corner fast setup_slack_ns = nan\ncorner fast hold_slack_ns = 0.2\n" fast
} -returnCodes error -result {unreadable value "nan"}

test flow-corner-5 {a repeated slack fails} -body {
    ingamp::flow::corner_slacks "corner fast setup_slack_ns = 1\ncorner fast setup_slack_ns = 2\n" fast
} -returnCodes error -result {expected one setup slack of corner fast, found 2}

test flow-worst-1 {the worst slack is taken, slow corner first} -body {
    ingamp::flow::worst {0.4610 0.1923}
} -result 0.1923

test flow-worst-2 {the worst slack is taken, fast corner first} -body {
    ingamp::flow::worst {0.1923 0.4610}
} -result 0.1923

test flow-worst-3 {a negative slack is the worst in either order} -body {
    list [ingamp::flow::worst {-0.3 0.2}] [ingamp::flow::worst {0.2 -0.3}]
} -result {-0.3 -0.3}

test flow-worst-4 {no slacks fail} -body {
    ingamp::flow::worst {}
} -returnCodes error -result {no values to take the worst of}

test flow-route-1 {the last iteration's count stands} -body {
    ingamp::flow::route_violations "\[INFO DRT-0199\]   Number of violations = 7.
\[INFO DRT-0199\]   Number of violations = 1.
\[INFO DRT-0199\]   Number of violations = 0.
"
} -result 0

test flow-route-2 {violations left after the last iteration are counted} -body {
    ingamp::flow::route_violations "\[INFO DRT-0199\]   Number of violations = 0.
\[INFO DRT-0199\]   Number of violations = 12.
"
} -result 12

test flow-route-3 {a log without a count fails} -body {
    ingamp::flow::route_violations "\[INFO DRT-0180\] Post processing.\n"
} -returnCodes error -result {the detailed router's log gives no violation count}

test flow-report-1 {each listed violation counts once} -body {
    ingamp::flow::report_violations "violation type: Metal Spacing
\tsrcs: net:VDD net:cs_n
\tbbox = (1.0600, 68.1400) - (1.3600, 68.3600) on Layer Metal3
violation type: Short
\tsrcs: net:a net:b
\tbbox = (2.0, 3.0) - (2.1, 3.1) on Layer Metal2
"
} -result 2

test flow-report-2 {an empty report lists none} -body {
    ingamp::flow::report_violations ""
} -result 0

cleanupTests
