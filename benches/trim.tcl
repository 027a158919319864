# ingamp trim bench: offset and band-edge trim at 27 C and 1.2 V on this corner's process and sample,
# then both codes held at the corner's supply and temperature
#
# usage: tclsh benches/trim.tcl ?--input-dc VOLTS? ?--thd?

set root [pwd]
source [file join $root benches lib band_edge.tcl]
source [file join $root benches lib fourier.tcl]
source [file join $root benches lib trim_record.tcl]
source [file join $root trim trim.tcl]

# electrodes' DC difference for the rows at the ports' limit
set dc_limit 0.1e-3
set f0 101.318359375

proc options {arguments} {
    set input_dc 0
    set thd 0
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --input-dc {
                if {![llength $arguments]} {
                    error "--input-dc needs a value in V"
                }
                set arguments [lassign $arguments input_dc]
                ingamp::band_edge::settings [list input_dc $input_dc]
            }
            --thd {
                set thd 1
            }
            default {
                error "unknown option \"$option\" (--input-dc VOLTS, --thd)"
            }
        }
    }
    return [list $input_dc $thd]
}

# EMG distortion at the held codes, 1 mV peak, five periods to settle; fourier takes the last
proc thd_deck {includes code offset input_dc f0} {
    set lines [ingamp::band_edge::circuit "* ingamp EMG distortion, code $code, offset $offset" \
        $includes emg $code $offset $input_dc $f0]
    lappend lines ".tran 20u [expr {6 / $f0}] 0 20u" \
        ".control" \
        "set num_threads=1" \
        "set nfreqs=10" \
        "set fourgridsize=4096" \
        "run" \
        "let thd_held_out = v(outp,outn)" \
        "fourier $f0 thd_held_out" \
        "echo \"thd_done = 1\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Offset code from the EOG output with the inputs shorted, then the band-edge code with that
# offset applied, at 27 C and 1.2 V
proc trim_part {folder trim_includes input_dc} {
    set start $ingamp::trim::start_code
    set search [ingamp::band_edge::offset_search $folder trim_offset $trim_includes $start \
        [list input_dc $input_dc]]
    set offset_trim [dict get $search trim]
    set offset [dict get $offset_trim code]
    set step [dict get $search step]
    set operating_points [dict get $search operating_points]

    set untrimmed [dict get [ingamp::band_edge::run $folder trim_emg $trim_includes emg $start \
        [list offset $offset input_dc $input_dc]] fc_hz]
    set code [ingamp::trim::choose_code $untrimmed $ingamp::trim::fc_ratio]
    return [dict create offset_trim $offset_trim step $step operating_points $operating_points \
        untrimmed $untrimmed code $code]
}

try {
    lassign [options $argv] input_dc thd
    set folder [ingamp::band_edge::environment SIGNOFF_DIR]
    set header [ingamp::band_edge::environment SIGNOFF_HEADER]
    set netlist [ingamp::band_edge::environment SIGNOFF_NETLIST]
    set top [ingamp::band_edge::top_file $root]
    set fixture [ingamp::band_edge::fixture_file $root]

    set table [file join $root trim fc_ratio_table.tcl]
    if {![file isfile $table]} {
        error "$table is missing; make trim-table writes it"
    }
    source $table

    # trim at 27 C and 1.2 V, once per part: the runs of this sign-off that hold the same part's
    # codes at other supplies take its record
    set trim_header [file join $folder header_trim.spice]
    set trim_text [ingamp::band_edge::retarget_header [ingamp::band_edge::read_text $header] 27 1.2]
    ingamp::band_edge::write_text $trim_header $trim_text
    set trim_includes [list $trim_header $netlist $top $fixture]
    set sources [lmap path [list $netlist $top $fixture $table [info script] \
        [file join $root benches lib band_edge.tcl] [file join $root trim trim.tcl]] {
        ingamp::band_edge::read_text $path
    }]
    set record_path [ingamp::trim_record::path [file dirname $folder] \
        [ingamp::trim_record::key $trim_text [list {*}$sources "input_dc $input_dc"]]]
    set record [ingamp::trim_record::read $record_path]
    set shared [expr {[dict size $record] > 0}]
    if {!$shared} {
        set record [trim_part $folder $trim_includes $input_dc]
        ingamp::trim_record::write $record_path $record
    }
    dict with record {}
    set offset [dict get $offset_trim code]

    # codes held at the corner's supply and temperature
    set includes [list $header $netlist $top $fixture]
    set settings [list offset $offset input_dc $input_dc]
    set held_emg [ingamp::band_edge::run $folder held_emg $includes emg $code $settings]
    set held_eog [ingamp::band_edge::run $folder held_eog $includes eog $code $settings]
    set held_eog_limit [ingamp::band_edge::run $folder held_eog_dc_limit $includes eog $code \
        [list offset $offset input_dc [expr {$input_dc + $dc_limit}]]]

    # residue in DAC steps, from the slope of the trim readings around the chosen code
    if {!($step > 0)} {
        error "the trim readings do not change around offset code $offset"
    }
    set residue [expr {[dict get $held_eog offset_out_v] / $step}]

    set figures [list \
        "offset_code = $offset" \
        "offset_readings = [dict get $offset_trim measurements]" \
        "offset_operating_points = $operating_points" \
        "trim_shared = $shared" \
        "offset_out_untrimmed_mv = [format %.4g [expr {1e3 * [dict get $offset_trim untrimmed]}]]" \
        "offset_out_trimmed_mv = [format %.4g [expr {1e3 * [dict get $offset_trim offset]}]]" \
        "fc_emg_untrimmed_hz = [format %.6g $untrimmed]" \
        "code = $code" \
        "fc_emg_hz = [format %.6g [dict get $held_emg fc_hz]]" \
        "fc_eog_hz = [format %.6g [dict get $held_eog fc_hz]]" \
        "offset_out_held_mv = [format %.4g [expr {1e3 * [dict get $held_eog offset_out_v]}]]" \
        "offset_residue_steps = [format %.3g $residue]" \
        "fc_eog_dc_limit_hz = [format %.6g [dict get $held_eog_limit fc_hz]]"]

    if {$thd} {
        ingamp::band_edge::simulate $folder thd_held \
            [thd_deck $includes $code $offset $input_dc $f0] thd_done
        set analysis [ingamp::fourier::analysis \
            [ingamp::fourier::read_log [file join $folder thd_held.log]] thd_held_out]
        lappend figures "thd_pct = [format %.4g [dict get $analysis thd_pct]]"
    }
} on error message {
    puts stderr "trim bench: $message"
    exit 1
}

puts [join $figures \n]
