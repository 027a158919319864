# ingamp trim bench: trim at 27 C and 1.2 V on this corner's process and sample, then hold the code

set root [pwd]
source [file join $root benches lib band_edge.tcl]
source [file join $root trim trim.tcl]

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; signoff runs this bench"
    }
    return $::env($name)
}

try {
    set folder [environment SIGNOFF_DIR]
    set header [environment SIGNOFF_HEADER]
    set netlist [environment SIGNOFF_NETLIST]
    set top [ingamp::band_edge::top_file $root]
    set fixture [ingamp::band_edge::fixture_file $root]

    set table [file join $root trim fc_ratio_table.tcl]
    if {![file isfile $table]} {
        error "$table is missing; make trim-table writes it"
    }
    source $table

    # trim step at 27 C and 1.2 V
    set trim_header [file join $folder header_trim.spice]
    ingamp::band_edge::write_text $trim_header \
        [ingamp::band_edge::retarget_header [ingamp::band_edge::read_text $header] 27 1.2]
    set untrimmed [dict get [ingamp::band_edge::run $folder trim_emg \
        [list $trim_header $netlist $top $fixture] emg $ingamp::trim::start_code] fc_hz]
    set code [ingamp::trim::choose_code $untrimmed $ingamp::trim::fc_ratio]

    # code held at the corner's supply and temperature
    set includes [list $header $netlist $top $fixture]
    set held_emg [dict get [ingamp::band_edge::run $folder held_emg $includes emg $code] fc_hz]
    set held_eog [dict get [ingamp::band_edge::run $folder held_eog $includes eog $code] fc_hz]
} on error message {
    puts stderr "trim bench: $message"
    exit 1
}

puts "fc_emg_untrimmed_hz = [format %.6g $untrimmed]"
puts "code = $code"
puts "fc_emg_hz = [format %.6g $held_emg]"
puts "fc_eog_hz = [format %.6g $held_eog]"
