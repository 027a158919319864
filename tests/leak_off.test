# The margins bench's reading of the off joined unit's leakage and the live unit's current

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set kit [expr {[info exists ::env(PDK_ROOT)] ? [file join $::env(PDK_ROOT) ihp-sg13g2] : "/opt/pdk/ihp-sg13g2"}]

# The loop over both sides, taken from the bench's own text
proc bench_loop {text} {
    set start [string first "foreach side p n" $text]
    if {$start < 0 || [string first "foreach side p n" $text [expr {$start + 1}]] >= 0} {
        error "margins.sp does not hold exactly one loop over the sides"
    }
    set stop [string first "\nend\n" $text $start]
    if {$stop < 0} {
        error "margins.sp: the loop over the sides has no end"
    }
    return [string range $text $start [expr {$stop + 4}]]
}

# An off switch and a live unit per side under the bench's instance names, each terminal on the
# output behind a 0 V source that measures what really flows into the output.
# sub_p and sub_n set each sub-node against its output, en the switches' gate, and switch_n
# renames the second switch.
proc run_loop {sub_p sub_n {en 0} {switch_n xswn}} {
    set folder [makeDirectory leak_off_run]
    set lines {"set num_threads=1" "set ng_nomodcheck"}
    foreach model [lsort [glob -directory [file join $::kit libs.tech ngspice osdi] *.osdi]] {
        lappend lines "osdi $model"
    }
    makeFile "[join $lines \n]\n" .spiceinit $folder
    set header [string trim [read [set channel [open [file join $::root tests fixtures signoff_header_fast.spice]]]]]
    close $channel
    set bench [read [set channel [open [file join $::root benches margins.sp]]]]
    close $channel
    set deck [join [list "* off switches and live units under the bench's names" $header \
        ".subckt output outp outn vss" \
        "vsubp subp vss [expr {0.6 + $sub_p}]" \
        "vsubn subn vss [expr {0.6 + $sub_n}]" \
        "ven en vss $en" \
        "xswp subp en swp vss sg13_lv_nmos w=1u l=0.5u ng=1" \
        "vmeas_swp swp outp 0" \
        "$switch_n subn en swn vss sg13_lv_nmos w=1u l=0.5u ng=1" \
        "vmeas_swn swn outn 0" \
        "vtop top vss 1.26" \
        "vgate gate vss 1.05" \
        "vmeas_fp top fp 0" \
        "xfp_15 fp gate outp vss sg13_lv_nmos w=0.15u l=10u ng=1" \
        "vmeas_fn top fn 0" \
        "xfn_15 fn gate outn vss sg13_lv_nmos w=0.15u l=10u ng=1" \
        ".ends output" \
        ".subckt core outp outn vss" "xoutput outp outn vss output" ".ends core" \
        "xcore outp outn 0 core" \
        "voutp outp 0 0.6" \
        "voutn outn 0 0.6" \
        ".control" "op" \
        [bench_loop $bench] \
        "foreach side p n" \
        "  let measured_leak_na = i(v.xcore.xoutput.vmeas_sw{\$side})*1e9" \
        "  let measured_unit_na = i(v.xcore.xoutput.vmeas_f{\$side})*1e9" \
        "  echo \"measured_leak_na = \$&measured_leak_na\"" \
        "  echo \"measured_unit_na = \$&measured_unit_na\"" \
        "end" \
        ".endc" ".end"] \n]
    makeFile $deck leak_off.sp $folder
    set here [pwd]
    cd $folder
    try {
        set log [exec env PDK=ihp-sg13g2 SPICE_USERINIT_DIR=$folder ngspice -b leak_off.sp 2>@1]
    } trap CHILDSTATUS {message} {
        error "ngspice failed: $message"
    } finally {
        cd $here
    }
    if {[regexp -nocase {\merror\M} $log]} {
        error "ngspice reported an error: [lindex [regexp -inline -nocase {[^\n]*error[^\n]*} $log] 0]"
    }
    set figures {}
    foreach name {leak_off_na live_unit_na measured_leak_na measured_unit_na} {
        set values [regexp -all -inline -line "^$name = (\\S+)\$" $log]
        if {[llength $values] != 4} {
            error "$name was printed [expr {[llength $values] / 2}] times, not once a side"
        }
        foreach {line value} $values {
            if {![string is double -strict $value]} {
                error "$name = $value is not a number"
            }
            dict lappend figures $name $value
        }
    }
    return $figures
}

# each reading against the 0 V source beside it, as the worst relative error over both sides
proc worst_error {figures reading measured} {
    set worst 0
    foreach a [dict get $figures $reading] b [dict get $figures $measured] {
        set error [expr {abs($a - $b) / abs($b)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

test leak-off-both-ends {the leak matches the current into each output with either end of the switch higher} -body {
    set figures [run_loop 0.02 -0.02]
    expr {[worst_error $figures leak_off_na measured_leak_na] < 0.01}
} -result 1

test leak-off-other-order {the same with the sides swapped} -body {
    set figures [run_loop -0.02 0.02]
    expr {[worst_error $figures leak_off_na measured_leak_na] < 0.01}
} -result 1

test leak-off-sign {a switch that feeds its output reads positive, one that drains it negative} -body {
    set figures [run_loop 0.02 -0.02 0.35]
    lassign [dict get $figures leak_off_na] p n
    list [expr {$p > 0}] [expr {$n < 0}] [expr {[worst_error $figures leak_off_na measured_leak_na] < 0.01}]
} -result {1 1 1}

test live-unit-current {the live unit reads its drain current on both sides} -body {
    set figures [run_loop 0.02 -0.02]
    expr {[worst_error $figures live_unit_na measured_unit_na] < 0.01}
} -result 1

test leak-off-missing-switch {a switch that is not there fails} -body {
    run_loop 0.02 -0.02 0 xswitch_n
} -returnCodes error -match glob -result {ngspice*}

cleanupTests
