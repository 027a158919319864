# Icarus runs of ingamp_ctrl's testbenches and the figures they print

namespace eval ::ingamp::logic {
    variable iverilog iverilog
    variable vvp vvp
    # the smallest number of checks that the model testbench makes when it runs to its end
    variable least_checks 2900
}

proc ::ingamp::logic::compile {image sources {options {}}} {
    variable iverilog
    foreach source $sources {
        if {![file isfile $source]} {
            error "$source is missing"
        }
    }
    if {[catch {exec $iverilog -g2012 -o $image {*}$options {*}$sources 2>@1} output]} {
        error "iverilog failed on [join $sources {, }]:\n$output"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no $image"
    }
}

proc ::ingamp::logic::simulate {image {plusargs {}}} {
    variable vvp
    if {[catch {exec $vvp -n $image {*}$plusargs 2>@1} output]} {
        error "vvp failed on $image:\n$output"
    }
    foreach line [split $output \n] {
        if {[regexp -nocase {\m(error|fatal)\M} $line]} {
            error "vvp reported: $line"
        }
    }
    return $output
}

# the one line "NAME = N" of a run, N a count
proc ::ingamp::logic::figure {text name} {
    set lines [regexp -all -inline -line "^$name =.*$" $text]
    if {[llength $lines] != 1} {
        error "expected one line \"$name = N\", found [llength $lines]"
    }
    if {![regexp "^$name = (\\d+)$" [lindex $lines 0] -> value]} {
        error "unreadable line \"[lindex $lines 0]\""
    }
    return [scan $value %d]
}

# failures of the model testbench, each one listed and the run complete
proc ::ingamp::logic::failures {text} {
    variable least_checks
    set checks [figure $text checks]
    set failures [figure $text failures]
    set listed [llength [regexp -all -inline -line {^FAIL .*$} $text]]
    if {$listed != $failures} {
        error "the testbench counts $failures failures but lists $listed"
    }
    if {$checks < $least_checks} {
        error "the testbench made $checks checks, fewer than the $least_checks of a whole run"
    }
    return $failures
}

proc ::ingamp::logic::reset_test {root ctrl folder} {
    set image [file join $folder ingamp_ctrl_reset.vvp]
    compile $image [list [file join $root logic tb ingamp_ctrl_reset_tb.sv] $ctrl]
    return [figure [simulate $image] unknown_outputs]
}

proc ::ingamp::logic::model_bench {root ctrl model parameters folder} {
    if {![file isfile $parameters]} {
        error "$parameters is missing"
    }
    set image [file join $folder ingamp_ctrl_tb.vvp]
    compile $image [list [file join $root logic tb ingamp_ctrl_tb.sv] $ctrl $model]
    set output [simulate $image [list +ingamp_params=$parameters]]
    foreach line [regexp -all -inline -line {^FAIL .*$} $output] {
        puts $line
    }
    return [failures $output]
}
