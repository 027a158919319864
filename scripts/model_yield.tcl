# Trimmed EMG band edge of many model parts per corner, drawn from the sign-off's spread before trim
#
# usage: tclsh scripts/model_yield.tcl VALUES_CSV RUNS DOC PLOT CORNER...
# RUNS/CORNER holds that corner's signoff sim of the model bench.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib band_edge.tcl]
source [file join $root benches lib model.tcl]
source [file join $root scripts lib results.tcl]
source [file join $root trim trim.tcl]
source [file join $root trim fc_ratio_table.tcl]

set parts_per_corner 1000
set window_low 1700.0
set window_high 2300.0
set bin_hz 10.0
set seeds {tt 11 slow 12 fast 13}

# The offset readings use a 1 ms model step. The update is exact for a held input,
# so the settled DC level is the same as at 1 us and the 32000 readings stay quick.
set dc_step_s 1e-3
set dc_settle 8

proc read_file {path what} {
    if {![file isfile $path]} {
        error "$path does not exist; $what"
    }
    return [ingamp::band_edge::read_text $path]
}

# Spread of a row at a corner's mismatch samples. The values table keeps rows without samples
# at the nominal corner only, so the trim bench's own runs beside it are read in that case.
proc spread {records row figure corner} {
    global values_path
    set samples [ingamp::model::row_samples $records $row $corner]
    if {[llength $samples] < 2} {
        set runs [file join [file dirname $values_path] trim]
        if {[catch {ingamp::model::sample_figures $runs $corner $figure} samples]} {
            error "no spread of $row at $corner in $values_path or its trim runs: $samples"
        }
    }
    return [ingamp::model::mean_sigma $samples]
}

proc run_model {folder program parameters name lines options} {
    set parts [ingamp::band_edge::write_text [file join $folder $name.parts] "[join $lines \n]\n"]
    set results [file join $folder $name.results]
    file delete $results
    if {[catch {exec vvp -n $program +ingamp_params=$parameters +parts=$parts +results=$results \
            +ingamp_noise=0 {*}$options 2>@1} output]} {
        error "the model run $name failed: $output"
    }
    return [ingamp::model::read_results [ingamp::band_edge::read_text $results] [llength $lines]]
}

proc corner_yield {corner values folder program} {
    global parts_per_corner window_low window_high seeds dc_step_s dc_settle root

    set run [file join $folder $corner spec model $corner]
    set parameters [file join $run ingamp_model.params]
    set model [ingamp::model::read_parameters \
        [read_file $parameters "signoff sim signoff/ingamp.toml model --corner $corner writes it"]]

    # a part's band edge relative to the nominal part of this process, both at the trim conditions
    set nominal [dict get [ingamp::band_edge::measures \
        [read_file [file join $run command.log] "the model bench at $corner writes it"] \
        fc_emg_untrimmed_hz] fc_emg_untrimmed_hz]
    lassign [spread $values emg_band_edge_untrimmed fc_emg_untrimmed_hz $corner] fc_mean fc_sigma fc_count
    lassign [spread $values offset_before_trim offset_out_untrimmed_mv $corner] offset_mean offset_sigma offset_count

    # parts at the trim conditions: EMG band edge at code 8, and EOG output offset as an input offset
    expr {srand([dict get $seeds $corner])}
    set eog_gain [expr {10.0 ** ([dict get $model gain_eog_db] / 20.0)}]
    set parts {}
    for {set part 0} {$part < $parts_per_corner} {incr part} {
        set fc [ingamp::model::normal $fc_mean $fc_sigma]
        set offset_v [expr {1e-3 * [ingamp::model::normal $offset_mean $offset_sigma] / $eog_gain}]
        lappend parts [list $fc $offset_v]
    }

    # offset readings of every part at every code, EOG mode, inputs shorted
    set codes [ingamp::band_edge::offset_codes]
    set lines {}
    foreach part $parts {
        lassign $part fc offset_v
        foreach code $codes {
            lappend lines "dc 1 $ingamp::trim::start_code $code 1 $offset_v"
        }
    }
    set readings [run_model $folder/$corner $program $parameters offset $lines \
        [list +ingamp_step=$dc_step_s +settle=$dc_settle]]

    # trim every part: offset code, then band-edge code from its measured band edge
    set offset_rejected 0
    set band_rejected 0
    set lines {}
    set index 0
    foreach part $parts {
        lassign $part fc offset_v
        set outputs [dict create]
        foreach code $codes {
            dict set outputs $code [dict get [lindex $readings $index] output_v]
            incr index
        }
        if {[catch {ingamp::trim::choose_offset [list dict get $outputs]} result]} {
            if {![string match "*part rejected*" $result]} {
                error $result
            }
            incr offset_rejected
            continue
        }
        set offset [dict get $result code]
        if {[catch {ingamp::trim::choose_code $fc $ingamp::trim::fc_ratio} code]} {
            if {![string match "*part rejected*" $code]} {
                error $code
            }
            incr band_rejected
            continue
        }
        lappend lines "step 0 $code $offset [expr {$fc / $nominal}] $offset_v"
    }

    # trimmed parts at the corner's supply and temperature
    set trimmed {}
    if {[llength $lines]} {
        foreach record [run_model $folder/$corner $program $parameters trimmed $lines {}] {
            lappend trimmed [dict get $record fc_hz]
        }
    }
    set good [ingamp::model::inside $trimmed $window_low $window_high]
    return [dict create corner $corner parts $parts_per_corner \
        fc_mean $fc_mean fc_sigma $fc_sigma fc_count $fc_count \
        offset_mean $offset_mean offset_sigma $offset_sigma offset_count $offset_count \
        offset_rejected $offset_rejected band_rejected $band_rejected trimmed $trimmed good $good]
}

proc gnuplot {script} {
    if {[catch {exec gnuplot << $script} message]} {
        error "gnuplot failed: $message"
    }
}

try {
    if {[llength $argv] < 5} {
        error "usage: tclsh scripts/model_yield.tcl VALUES_CSV RUNS DOC PLOT CORNER..."
    }
    set corners [lassign $argv values_path folder doc plot]
    if {![file isfile $values_path]} {
        error "$values_path does not exist; a full signoff run of signoff/ingamp.toml writes it"
    }
    set values [ingamp::results::read_values $values_path]
    set folder [file normalize $folder]

    set program [file join $folder ingamp_model.vvp]
    if {[catch {exec iverilog -g2012 -o $program [file join $root model ingamp_model.sv] \
            [file join $root model ingamp_model_tb.sv] 2>@1} message]} {
        error "iverilog failed: $message"
    }

    set records {}
    foreach corner $corners {
        set record [corner_yield $corner $values $folder $program]
        lappend records $record
        set failed [expr {$parts_per_corner - [dict get $record good]}]
        puts "$corner: [dict get $record good] of $parts_per_corner parts inside\
            [format %.0f $window_low] to [format %.0f $window_high] Hz, $failed failed\
            ([dict get $record offset_rejected] rejected at offset trim, [dict get $record band_rejected] at band-edge trim)"
    }

    # histogram
    set curves {}
    foreach record $records {
        set corner [dict get $record corner]
        set lines [lmap pair [ingamp::model::histogram [dict get $record trimmed] 1600 2400 $bin_hz] {join $pair " "}]
        set data [ingamp::band_edge::write_text [file join $folder histogram_$corner.txt] "[join $lines \n]\n"]
        lappend curves "'$data' using 1:2 with steps lw 1.5 title '$corner'"
    }
    gnuplot "set terminal pngcairo noenhanced size 720,460 font 'sans,9'
set output '[file normalize $plot]'
set title 'Trimmed EMG band edge of $parts_per_corner model parts per corner, codes held at the corner'
set xlabel 'EMG band edge (Hz)'
set ylabel 'parts per [format %.0f $bin_hz] Hz'
set xrange \[1600:2400\]
set grid
set arrow from $window_low, graph 0 to $window_low, graph 1 nohead dt 2 lc rgb 'gray40'
set arrow from $window_high, graph 0 to $window_high, graph 1 nohead dt 2 lc rgb 'gray40'
plot [join $curves {, }]"

    # record
    set rows {}
    foreach record $records {
        set trimmed [dict get $record trimmed]
        set failed [expr {[dict get $record parts] - [dict get $record good]}]
        if {[llength $trimmed]} {
            set range "[format %.0f [tcl::mathfunc::min {*}$trimmed]] to [format %.0f [tcl::mathfunc::max {*}$trimmed]]"
        } else {
            set range "none"
        }
        lappend rows [format "%-6s %-5d %-18s %-15s %-9d %-9d %-13s %-6d %.1f" \
            [dict get $record corner] [dict get $record parts] \
            "[format %.0f [dict get $record fc_mean]] +- [format %.1f [dict get $record fc_sigma]] ([dict get $record fc_count])" \
            "[format %.2f [dict get $record offset_mean]] +- [format %.2f [dict get $record offset_sigma]]" \
            [dict get $record offset_rejected] [dict get $record band_rejected] $range $failed \
            [expr {100.0 * [dict get $record good] / [dict get $record parts]}]]
    }
    set rule "====== ===== ================== =============== ========= ========= ============= ====== ======"
    set text [join [list \
        ".. Generated by make model-yield (scripts/model_yield.tcl); do not edit." \
        "" \
        "Trim yield of the model" \
        "=======================" \
        "" \
        "Every part is drawn from the spread that the last sign-off measured before trim at its corner\
        over its mismatch samples: the EMG band edge at code 8 (with the offset code trimmed) and the\
        EOG output offset at offset code 0, both at 27 C and 1.2 V (rows emg_band_edge_untrimmed and\
        offset_before_trim of $values_path, or the trim bench's runs beside it). Each part is trimmed by the production procedure,\
        offset code first from the model's own DC outputs, then the band-edge code from its measured\
        band edge and the tt ratio table. The model then runs at the chosen codes with the corner's own parameters,\
        and its band edge is read from its step response. A part's band edge is scaled by its draw over\
        the nominal part's band edge at code 8 (the model bench's transistor figure fc_emg_untrimmed_hz\
        at that corner), and its offset enters at the input. Rejected parts count as failures.\
        The model's noise is off in these runs, and the seeds are fixed." \
        "" \
        $rule \
        "corner parts fc code 8 (Hz)     offset (mV)     rejected  rejected  trimmed (Hz)  failed yield" \
        "              (samples)                         at offset at band                        (%)" \
        $rule \
        {*}$rows \
        $rule \
        "" \
        "The window is [format %.0f $window_low] to [format %.0f $window_high] Hz. The parameters are\
        those that the model bench wrote at each corner, in [string map [list "[pwd]/" ""] $folder]." \
        "" \
        ".. image:: [file tail $plot]" \
        ""] \n]
    ingamp::band_edge::write_text $doc $text
} on error message {
    puts stderr "model yield: $message"
    exit 1
}
