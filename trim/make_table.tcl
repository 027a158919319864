# Writes trim/fc_ratio_table.tcl from AC runs of the channel at tt, 27 C and 1.2 V

set root [pwd]
source [file join $root benches lib band_edge.tcl]
source [file join $root trim trim.tcl]

# cells below the top level, the core as extracted (make merge writes it)
# --schematic takes the core's schematic instead, for a provisional table while no layout of the
# core's present sizes exists; the table then says so in its second line.
set core_extracted build/extracted/ingamp_core_merged.spice
set core_schematic circuits/ingamp_core.spice
set blocks {circuits/ingamp_bias.spice circuits/ingamp_dac.spice circuits/ingamp_offset.spice}
set output [file join $root trim fc_ratio_table.tcl]
set folder [file join $root build trim_table]

# Simulator options, the same as the sign-off's ([spice] options in its configuration)
proc spice_options {root} {
    set configuration [file join $root signoff ingamp.toml]
    set text [ingamp::band_edge::read_text $configuration]
    if {![regexp -line {^options\s*=\s*"([^"]*)"\s*$} $text -> options]} {
        error "$configuration has no options line under \[spice\]"
    }
    return $options
}

proc tt_header {kit options} {
    set models [file join $kit libs.tech ngspice models]
    set lines {}
    foreach {library section} {
        cornerMOSlv.lib mos_tt
        cornerMOShv.lib mos_tt
        cornerRES.lib res_typ
        cornerCAP.lib cap_typ
        cornerHBT.lib hbt_typ
        cornerDIO.lib dio_tt
    } {
        lappend lines ".lib [file join $models $library] $section"
    }
    lappend lines ".option $options" ".temp 27" ".param vdd=1.2"
    return "[join $lines \n]\n"
}

# ngspice reads .spiceinit from SPICE_USERINIT_DIR, as in signoff's own runs.
# The source path lets the cells include their parts as circuits/NAME.spice.
proc spice_init {kit root folder} {
    set lines {"set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10"}
    set models [lsort [glob -nocomplain -directory [file join $kit libs.tech ngspice osdi] *.osdi]]
    if {![llength $models]} {
        error "no OSDI models under $kit"
    }
    foreach model $models {
        lappend lines "osdi $model"
    }
    lappend lines "setcs sourcepath = ( \$sourcepath '$root' )"
    ingamp::band_edge::write_text [file join $folder .spiceinit] "[join $lines \n]\n"
    set ::env(SPICE_USERINIT_DIR) $folder
}

try {
    if {$argv eq {}} {
        set cells [linsert $blocks 0 $core_extracted]
        set source "extracted core"
        set command {"tclsh trim/make_table.tcl" (make trim-table)}
    } elseif {$argv eq {--schematic}} {
        set cells [linsert $blocks 0 $core_schematic]
        set source "core schematic"
        set command {"tclsh trim/make_table.tcl" --schematic}
    } else {
        error "unknown arguments \"$argv\" (none, or --schematic); run it from the project's root"
    }
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) ihp-sg13g2]

    set includes {}
    foreach cell $cells {
        if {![file isfile [file join $root $cell]]} {
            error "$cell does not exist; make merge writes the extracted core"
        }
        lappend includes [file join $root $cell]
    }
    set includes [linsert $includes 0 [file join $folder header.spice]]
    lappend includes [ingamp::band_edge::top_file $root] [ingamp::band_edge::fixture_file $root]

    file delete -force $folder
    file mkdir $folder
    spice_init $kit $root $folder
    ingamp::band_edge::write_text [file join $folder header.spice] [tt_header $kit [spice_options $root]]

    set band_edges {}
    for {set code 0} {$code < $ingamp::trim::codes} {incr code} {
        set result [ingamp::band_edge::run $folder emg_code$code $includes emg $code]
        lappend band_edges [dict get $result fc_hz]
        puts [format "code %2d: %8.2f Hz, %.2f dB" $code [dict get $result fc_hz] [dict get $result gain_db]]
    }

    set text [ingamp::trim::table_text $band_edges $source $command]
    ingamp::band_edge::write_text $output $text
    puts "wrote $output"
} on error message {
    puts stderr "make_table: $message"
    exit 1
}
