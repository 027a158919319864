# Model parameter measures and the model's own reading of its parameter file

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib band_edge.tcl]
source [file join $root benches lib model.tcl]
source [file join $root scripts lib results.tcl]
set cases [file join $root tests cases]

# a full parameter set: 2 kHz (EMG) and 20 Hz (EOG) at code 0, G rising 2% a code with C fixed,
# gains 34 and 51 dB
proc sample_parameters {} {
    set values [dict create]
    foreach mode {emg eog} gain {34 51} c {1e-11 1e-9} fc {2000 20} {
        dict set values gain_${mode}_db $gain
        dict set values white_${mode}_v2hz 2.5e-15
        dict set values flicker_${mode}_v2 1e-13
        dict set values offset_step_${mode}_v -2e-5
        for {set code 0} {$code < 16} {incr code} {
            dict set values g_${mode}_code${code}_s [expr {2 * acos(-1) * $fc * $c * (1 + 0.02 * $code)}]
            dict set values c_${mode}_code${code}_f $c
        }
    }
    return $values
}

proc parameter_file {name values {extra {}}} {
    set text [ingamp::model::parameter_text "test parameters" $values]
    return [makeFile "$text$extra" $name]
}

# noise fit
test model-noise-1.1 {white and flicker parts come back from two densities} {
    set low [expr {sqrt(2.5e-15 + 1e-13 / 10.0)}]
    set high [expr {sqrt(2.5e-15 + 1e-13 / 1000.0)}]
    lassign [ingamp::model::fit_noise 10 $low 1000 $high] white flicker
    list [format %.4g $white] [format %.4g $flicker]
} {2.5e-15 1e-13}
test model-noise-1.2 {a flat density is white only} {
    lassign [ingamp::model::fit_noise 10 50e-9 1000 50e-9] white flicker
    list [format %.4g $white] [format %.3g $flicker]
} {2.5e-15 0}
test model-noise-1.3 {points in falling order fail} -body {
    ingamp::model::fit_noise 1000 50e-9 10 110e-9
} -returnCodes error -match glob -result {*not in rising order}
test model-noise-1.4 {a density rising with frequency fails} -body {
    ingamp::model::fit_noise 10 50e-9 1000 110e-9
} -returnCodes error -match glob -result {*fit no positive white and flicker parts}
test model-noise-1.5 {a missing density fails} -body {
    ingamp::model::fit_noise 10 {} 1000 50e-9
} -returnCodes error -match glob -result {*is not a positive number}
test model-noise-1.6 {a garbled density fails} -body {
    ingamp::model::fit_noise 10 5.0e-8x 1000 50e-9
} -returnCodes error -match glob -result {*is not a positive number}

# offset step
test model-offset-1.1 {0.2 V over 8 codes at 40 dB is 250 uV a code at the input} {
    format %.4g [ingamp::model::offset_step -4 -0.1 4 0.1 40]
} 0.00025
test model-offset-1.2 {an output falling with the code gives a negative step, in either order} {
    list [format %.4g [ingamp::model::offset_step -4 0.1 4 -0.1 40]] \
        [format %.4g [ingamp::model::offset_step 4 -0.1 -4 0.1 40]]
} {-0.00025 -0.00025}
test model-offset-1.3 {an output that does not move fails} -body {
    ingamp::model::offset_step -4 0.01 4 0.01 40
} -returnCodes error -match glob -result {*does not move*}
test model-offset-1.4 {a garbled output fails} -body {
    ingamp::model::offset_step -4 nan 4 0.01 40
} -returnCodes error -match glob -result {*is not a number}

# admittance
proc admittance_values {} {
    set values [dict create supply_v 1.2]
    foreach mode {emg eog} {
        for {set code 0} {$code < 16} {incr code} {
            dict set values common_${mode}_code$code 0.6
            dict set values g_${mode}_code${code}_s 2e-7
            dict set values c_${mode}_code${code}_f [expr {2e-7 / (2 * acos(-1) * 2000.0)}]
        }
    }
    return $values
}
test model-admittance-1.1 {G and C give the band edge G / (2 pi C)} {
    set table [ingamp::model::admittance_table [admittance_values]]
    format %.6g [ingamp::model::band_edge_hz $table emg 8]
} 2000
test model-admittance-1.2 {a missing capacitance fails} -body {
    ingamp::model::admittance_table [dict remove [admittance_values] c_eog_code15_f]
} -returnCodes error -result {model: no number for c_eog_code15_f}
test model-admittance-1.3 {a negative capacitance fails} -body {
    ingamp::model::admittance_table [dict replace [admittance_values] c_emg_code3_f -1e-11]
} -returnCodes error -match glob -result {*EMG code 3 has G*not both positive}
test model-admittance-1.4 {an output at a rail fails} -body {
    ingamp::model::admittance_table [dict replace [admittance_values] common_eog_code2 0.02]
} -returnCodes error -match glob -result {*operating point is not valid}

test model-admittance-1.5 {each code's common mode is read from its own AC's operating point} {
    set lines [split [ingamp::model::admittance_deck {}] \n]
    set acs [lsearch -all $lines {ac lin *}]
    set reads [lsearch -all $lines {let common_* = *}]
    list [llength [lsearch -all $lines op]] [llength $acs] \
        [lmap ac $acs read $reads {expr {[lindex $lines [expr {$ac + 6}]] eq "setplot previous"
            && $read == $ac + 7}}]
} [list 1 32 [lrepeat 32 1]]
# ngspice: after an AC with keepopinfo, the plot before it holds that AC's own operating point
test model-admittance-1.6 {setplot previous reaches each AC's own operating point} {
    set folder [makeDirectory kept_op]
    set deck [makeFile [join [list "* kept op" "vdc top 0 dc 1 ac 1" "rup top mid 7k" "rdown mid 0 3k" \
        ".control" "option keepopinfo" "op" "alter vdc dc = 2" "ac lin 1 100 100" "setplot previous" \
        "echo \"first = \$&v(mid)\"" "alter vdc dc = 3" "ac lin 1 100 100" "setplot previous" \
        "echo \"second = \$&v(mid)\"" ".endc" ".end"] \n] kept.sp $folder]
    set text [exec ngspice -b $deck 2>@1]
    removeDirectory kept_op
    set values [ingamp::band_edge::measures $text {first second}]
    list [format %.2f [dict get $values first]] [format %.2f [dict get $values second]]
} {0.60 0.90}

# parameter file in Tcl
test model-parameters-1.1 {the text reads back to the same values} {
    set values [sample_parameters]
    set back [ingamp::model::read_parameters [ingamp::model::parameter_text "test" $values]]
    list [dict size $back] [dict get $back gain_eog_db] \
        [expr {abs([dict get $back g_emg_code15_s] / [dict get $values g_emg_code15_s] - 1) < 1e-8}]
} {72 51.0 1}
test model-parameters-1.2 {a missing name fails} -body {
    ingamp::model::read_parameters [join [lrange [split [ingamp::model::parameter_text "t" [sample_parameters]] \n] 0 end-2] \n]
} -returnCodes error -result {model: the parameters have no value for c_eog_code15_f}
test model-parameters-1.3 {a garbled value fails} -body {
    ingamp::model::read_parameters "gain_emg_db 34x\n"
} -returnCodes error -match glob -result {*line 1 is not a name and one number*}
test model-parameters-1.4 {a repeated name fails} -body {
    ingamp::model::read_parameters "gain_emg_db 34\ngain_emg_db 35\n"
} -returnCodes error -match glob -result {*line 2 repeats gain_emg_db}
test model-parameters-1.5 {writing without every value fails} -body {
    ingamp::model::parameter_text "t" [dict remove [sample_parameters] white_eog_v2hz]
} -returnCodes error -result {model: no number for parameter white_eog_v2hz}

# testbench results
test model-results-1.1 {step and DC lines are read in order} {
    set records [ingamp::model::read_results [viewFile model_results_ok.txt $cases] 3]
    list [dict get [lindex $records 0] fc_hz] [dict get [lindex $records 1] gain_db] \
        [dict get [lindex $records 2] output_v]
} {2009.16071 51.1228819 -0.0123}
test model-results-1.2 {a run stopped before its end line fails} -body {
    ingamp::model::read_results [viewFile model_results_truncated.txt $cases] 3
} -returnCodes error -match glob -result {*no end line*}
test model-results-1.3 {fewer results than parts fail} -body {
    ingamp::model::read_results [viewFile model_results_ok.txt $cases] 4
} -returnCodes error -result {model: the testbench gave 3 results for 4 parts}
test model-results-1.4 {a garbled field fails} -body {
    ingamp::model::read_results "step 0 8 0 0 33.9 nan\nend 1" 1
} -returnCodes error -match glob -result {*has "nan" for fc_hz}

# agreement
test model-error-1.1 {2100 Hz against 2000 Hz is 5%, and the other way round less} {
    list [format %.4g [ingamp::model::error_pct 2100 2000]] [format %.4g [ingamp::model::error_pct 2000 2100]]
} {5 4.762}
test model-error-1.2 {a missing transistor figure fails} -body {
    ingamp::model::error_pct 2000 {}
} -returnCodes error -match glob -result {model: cannot compare*}

# spread before trim
test model-spread-1.1 {mean and sample deviation of one corner's samples only} {
    lassign [ingamp::model::mean_sigma [ingamp::model::row_samples \
        [ingamp::results::read_values [file join $cases model_values.csv]] emg_band_edge_untrimmed slow]] \
        mean sigma count
    list [format %.6g $mean] [format %.6g $sigma] $count
} {2000 20 3}
test model-spread-1.2 {a row with no samples at the corner gives none} {
    ingamp::model::row_samples [ingamp::results::read_values [file join $cases model_values.csv]] \
        offset_before_trim fast
} {}
test model-spread-1.3 {one sample gives no spread} -body {
    ingamp::model::mean_sigma [ingamp::model::row_samples \
        [ingamp::results::read_values [file join $cases model_values.csv]] offset_before_trim slow]
} -returnCodes error -match glob -result {*1 values give no spread}

test model-samples-1.1 {one figure from each mismatch run of the corner, the nominal run left out} {
    lassign [ingamp::model::mean_sigma \
        [ingamp::model::sample_figures [file join $cases model_trim_runs] slow fc_emg_untrimmed_hz]] mean sigma count
    list [format %.6g $mean] [format %.6g $sigma] $count
} {2000 20 3}
test model-samples-1.2 {an offset spread keeps its sign} {
    ingamp::model::sample_figures [file join $cases model_trim_runs] slow offset_out_untrimmed_mv
} {10.0 -10.0 0.0}
test model-samples-1.3 {a garbled figure fails} -body {
    ingamp::model::sample_figures [file join $cases model_trim_runs] fast offset_out_untrimmed_mv
    ingamp::model::sample_figures [file join $cases model_trim_runs] fast fc_emg_untrimmed_hz
} -returnCodes error -match glob -result {*fast_sample_1/command.log prints "2.0e3Hz"*}
test model-samples-1.4 {a corner without mismatch runs fails} -body {
    ingamp::model::sample_figures [file join $cases model_trim_runs] tt fc_emg_untrimmed_hz
} -returnCodes error -match glob -result {*0 mismatch runs at tt*}
test model-samples-1.5 {a figure missing from a run fails} -body {
    ingamp::model::sample_figures [file join $cases model_trim_runs] slow code_missing
} -returnCodes error -match glob -result {*prints code_missing 0 times, not once}

# yield counts
test model-histogram-1.1 {values fall in their own bins, and outside values are left out} {
    ingamp::model::histogram {1705 1719.9 1720 2299 2301 1690} 1700 1760 20
} {{1710.0 2} {1730.0 1} {1750.0 0}}
test model-histogram-1.2 {a garbled value fails} -body {
    ingamp::model::histogram {1705 17x0} 1700 1760 20
} -returnCodes error -match glob -result {*is not a number}
test model-inside-1.1 {both ends of the window count, values beyond do not} {
    list [ingamp::model::inside {1700 2300 1699.9 2300.1 2000} 1700 2300] \
        [ingamp::model::inside {2300.1 2000 1699.9} 1700 2300]
} {3 1}
test model-normal-1.1 {a seeded draw has the asked mean and deviation} {
    expr {srand(7)}
    set draws {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend draws [ingamp::model::normal 2000 20]
    }
    set mean [expr {[tcl::mathop::+ {*}$draws] / 4000.0}]
    set sum 0.0
    foreach draw $draws {
        set sum [expr {$sum + ($draw - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / 3999)}]
    list [expr {abs($mean - 2000) < 1.5}] [expr {abs($sigma / 20 - 1) < 0.05}]
} {1 1}

# the model in Icarus
proc run_model {parameters parts} {
    set folder [temporaryDirectory]
    set program [file join $folder model_test.vvp]
    set parts_file [makeFile $parts model_test_parts.txt]
    set results [file join $folder model_test_results.txt]
    file delete $results
    exec iverilog -g2012 -o $program [file join $::root model ingamp_model.sv] \
        [file join $::root model ingamp_model_tb.sv]
    set code [catch {exec vvp -n $program +ingamp_params=$parameters +parts=$parts_file \
        +results=$results +ingamp_noise=0 2>@1} output]
    if {$code} {
        file delete $program
        error "vvp: $output"
    }
    if {![regexp {\$finish called} $output]} {
        error "vvp did not finish: $output"
    }
    file delete $program
    return [ingamp::model::read_results [viewFile $results] [llength [split [string trim $parts] \n]]]
}
test model-icarus-1.1 {step responses give G / (2 pi C), the gain and the offset step} {
    set records [run_model [parameter_file model_test.params [sample_parameters]] \
        "dc 0 8 4 1 0\nstep 0 10 0 1 0\nstep 1 0 0 1.1 0"]
    list [format %.4f [expr {[dict get [lindex $records 0] output_v] / (4 * -2e-5 * 10 ** (34 / 20.0))}]] \
        [format %.1f [dict get [lindex $records 1] fc_hz]] \
        [format %.3f [dict get [lindex $records 1] gain_db]] \
        [format %.3f [dict get [lindex $records 2] fc_hz]] \
        [format %.3f [dict get [lindex $records 2] gain_db]]
} {1.0000 2400.0 34.000 22.000 51.000}
test model-icarus-1.2 {a missing parameter file stops the model} -body {
    run_model [file join [temporaryDirectory] no_such.params] "step 0 8 0 1 0"
} -returnCodes error -match glob -result {*cannot open parameter file*}
test model-icarus-1.3 {an incomplete parameter file stops the model} -body {
    set text [ingamp::model::parameter_text "test parameters" [sample_parameters]]
    regsub -line {^c_eog_code7_f .*$} $text {} text
    run_model [makeFile $text model_test_short.params] "step 0 8 0 1 0"
} -returnCodes error -match glob -result {*has no value for c_eog_code7_f*}
test model-icarus-1.4 {a garbled line stops the model} -body {
    run_model [parameter_file model_test_garbled.params [sample_parameters] "gain_emg_db 34 dB\n"] \
        "step 0 8 0 1 0"
} -returnCodes error -match glob -result {*line 74 is not a name and one number*}
test model-icarus-1.5 {an unknown name stops the model} -body {
    run_model [parameter_file model_test_unknown.params [sample_parameters] "gain_emg 34\n"] \
        "step 0 8 0 1 0"
} -returnCodes error -match glob -result {*unknown name gain_emg*}

cleanupTests
