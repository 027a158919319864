# Sign-off results reader and the datasheet table generator

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib results.tcl]
set cases [file join $root tests cases]
set datasheet [file join $cases datasheet]

proc specs {} {
    global datasheet
    return [ingamp::results::read_specs [list [file join $datasheet config ingamp.limits.toml] \
        [file join $datasheet config ingamp.toml]]]
}
proc records {} {
    global datasheet
    return [ingamp::results::read_values [file join $datasheet signoff ingamp spec values.csv]]
}
proc spec_named {name} {
    foreach spec [specs] {
        if {[dict get $spec name] eq $name} {
            return $spec
        }
    }
    error "no spec $name"
}
proc summary {name records} {
    set row [ingamp::results::summarize [spec_named $name] $records]
    return [list [dict get $row min] [dict get $row typical] [dict get $row max] [dict get $row source]]
}

# reading
test values-count {every line of the small values.csv is read} -body {
    llength [records]
} -result 15

test specs-order {limits rows come first, then the project's, with a multi-line array read} -body {
    set names [lmap spec [specs] {dict get $spec name}]
    list $names [dict get [spec_named emg_band_edge_trimmed] corners]
} -result {{supply_current emg_gain emg_band_edge_trimmed model_agreement cmrr_50hz eog_gain_at_dc_limit} {[ "tt", "slow", ]}}

test pending-names {the first word of each pending line} -body {
    ingamp::results::read_pending [file join $datasheet config pending]
} -result {ingamp:spec:model_agreement ingamp_model}

# known answers
test summary-gain {min, tt and max of three corners, not in sorted order} -body {
    summary emg_gain [records]
} -result {33.5 33.98 34.09 extracted}

test summary-reversed {the same values in reverse order give the same summary} -body {
    summary emg_gain [lreverse [records]]
} -result {33.5 33.98 34.09 extracted}

test summary-samples {a row run only under mismatch takes the mean of its tt samples as typical} -body {
    summary emg_band_edge_trimmed [records]
} -result {1900 {2000 (tt mean)} 2100 extracted}

test summary-two-modes {two tt values (one for each mode) are both given} -body {
    summary supply_current [records]
} -result {3.38 {3.38 / 3.43} 3.43 extracted}

test summary-sign {a negative value stays negative and is the minimum} -body {
    summary eog_gain_at_dc_limit [records]
} -result {-49.1 50.4 50.4 extracted}

test summary-sources {a row from both netlists names both} -body {
    summary cmrr_50hz [records]
} -result {89.5 130.5 130.5 {schematic and extracted}}

test summary-logic {a row of the logic's command benches comes from the logic} -body {
    set spec [dict create name logic_setup_slack figure flow.setup_slack_ns min 0 unit ns]
    set records [list [dict create row logic_setup_slack where tt value 19.08 unit ns netlist configured]]
    set row [ingamp::results::summarize $spec $records]
    list [dict get $row min] [dict get $row max] [dict get $row source]
} -result {19.08 19.08 logic}

test summary-unknown-netlist {a value from a netlist kind not known here is an error} -body {
    set spec [dict create name logic_setup_slack figure flow.setup_slack_ns min 0 unit ns]
    set records [list [dict create row logic_setup_slack where tt value 19.08 unit ns netlist rtl]]
    ingamp::results::summarize $spec $records
} -returnCodes error -match glob -result {*unknown netlist "rtl"*}

test limit-texts {limits read as the table writes them} -body {
    lmap name {supply_current emg_gain cmrr_50hz eog_gain_at_dc_limit} {
        ingamp::results::limit_text [spec_named $name]
    }
} -result {{at most 10} {32.5 to 35.5} {at least 80 (stretch)} reported}

test pending-row {a row without values on the pending list is marked pending} -body {
    set pending [ingamp::results::read_pending [file join $datasheet config pending]]
    set rows [ingamp::results::configuration_rows ingamp [specs] [records] $pending]
    set row [lindex $rows 3]
    list [dict get $row name] [dict get $row source] [dict get $row min]
} -result {model_agreement pending {}}

# inputs that must fail
test values-missing-file {a missing values.csv is an error} -body {
    ingamp::results::read_values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result "*does not exist*"

test values-garbled {a value that is not a number is an error} -body {
    ingamp::results::read_values [file join $cases values_garbled.csv]
} -returnCodes error -match glob -result "*line 3 has \"34.o9\", not a number*"

test values-short-line {a line with four fields is an error} -body {
    ingamp::results::read_values [file join $cases values_short_line.csv]
} -returnCodes error -match glob -result "*line 3 is not five plain fields*"

test values-no-header {a file without the header is an error} -body {
    ingamp::results::read_values [file join $cases values_no_header.csv]
} -returnCodes error -match glob -result "*does not start with the header*"

test row-without-values {a row without values that is not pending is an error} -body {
    set records [ingamp::results::read_values [file join $cases values_missing_row.csv]]
    ingamp::results::configuration_rows ingamp [specs] $records {}
} -returnCodes error -match glob -result "*row emg_gain has no values*"

test unknown-row {values of a row that no spec names are an error} -body {
    set records [records]
    lappend records [dict create row stray where tt value 1 unit dB netlist layout]
    ingamp::results::configuration_rows ingamp [specs] $records {ingamp:spec:model_agreement}
} -returnCodes error -match glob -result "*row stray, which no*"

test toml-garbled {a line that is no key, table or comment is an error} -body {
    ingamp::results::read_specs [list [file join $cases limits_garbled.toml]]
} -returnCodes error -match glob -result "*line 4 is not read here*"

# the generator end to end, on the small sign-off folders
test generator-table {the table has a row for each spec of both configurations} -body {
    set out [file join [configure -tmpdir] datasheet_results.rst]
    exec tclsh [file join $root scripts datasheet_table.tcl] --signoff [file join $datasheet signoff] \
        --configs [file join $datasheet config] --out $out
    set channel [open $out r]
    set text [read $channel]
    close $channel
    file delete $out
    list [regexp -all {\n   \* - ``} $text] [string match "*generated by ``tclsh scripts/datasheet_table.tcl``*" $text] \
        [regexp {``emg_gain``\n     - 32.5 to 35.5\n     - 33.5\n     - 33.98\n     - 34.09\n     - dB\n     - extracted\n     - ingamp\n} $text]
} -result {7 1 1}

test generator-missing {the generator stops on a missing sign-off folder} -body {
    set out [file join [configure -tmpdir] datasheet_missing.rst]
    exec tclsh [file join $root scripts datasheet_table.tcl] --signoff [file join $cases no_such_signoff] \
        --configs [file join $datasheet config] --out $out
} -returnCodes error -match glob -result "*does not exist*"

cleanupTests
