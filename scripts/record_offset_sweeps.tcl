# Records one part's offset readings both ways, as a full sweep and as a trim session, for tests/cases
#
# usage: tclsh scripts/record_offset_sweeps.tcl RUN_FOLDER NAME ?INPUT_DC?
# RUN_FOLDER is a trim bench's run folder of a signoff sim (OUT/spec/trim/CORNER), whose
# header_trim.spice and cells.spice give the part at 27 C and 1.2 V.

set root [file normalize [file dirname [file dirname [info script]]]]
source [file join $root benches lib band_edge.tcl]
source [file join $root trim trim.tcl]

proc recorded {run name text} {
    set title "# Recorded by tclsh scripts/record_offset_sweeps.tcl from $run ($name); do not edit."
    return "$title\n$text"
}

try {
    if {[llength $argv] < 2 || [llength $argv] > 3} {
        error "usage: tclsh scripts/record_offset_sweeps.tcl RUN_FOLDER NAME ?INPUT_DC?"
    }
    lassign $argv run name input_dc
    if {$input_dc eq ""} {
        set input_dc 0
    }
    if {![regexp {^[a-z0-9_]+$} $name]} {
        error "the case name \"$name\" must be lower-case letters, digits and underscores"
    }
    set run [file normalize $run]
    foreach file {header_trim.spice cells.spice} {
        if {![file isfile [file join $run $file]]} {
            error "$run has no $file; give a trim bench's run folder"
        }
    }

    # signoff's own .spiceinit loads the kit's compiled models
    set init [file join [file dirname [file dirname [file dirname $run]]] spice]
    if {![file isfile [file join $init .spiceinit]]} {
        error "$init has no .spiceinit; give a run folder of a signoff sim"
    }
    set ::env(SPICE_USERINIT_DIR) $init

    set folder [file join $root build offset-record $name]
    file delete -force $folder
    file mkdir $folder
    set includes [list [file join $run header_trim.spice] [file join $run cells.spice] \
        [ingamp::band_edge::top_file $root] [ingamp::band_edge::fixture_file $root]]
    set settings [list input_dc $input_dc]

    set sweep [ingamp::band_edge::offset_run $folder sweep $includes $ingamp::trim::start_code $settings]
    set swept [ingamp::trim::choose_offset [list dict get $sweep]]

    set session [ingamp::band_edge::offset_session $folder session $includes $ingamp::trim::start_code \
        $settings]
    try {
        set chosen [ingamp::trim::choose_offset [list ingamp::band_edge::offset_reading $session]]
        set code [dict get $chosen code]
        foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] {
            if {$neighbour >= $ingamp::trim::offset_lowest && $neighbour <= $ingamp::trim::offset_highest} {
                ingamp::band_edge::offset_reading $session $neighbour
            }
        }
        set solved [dict size [ingamp::band_edge::offset_readings $session]]
    } finally {
        ingamp::band_edge::offset_close $session
    }

    set cases [file join $root tests cases]
    foreach {kind log} {sweep sweep.log session session.log} {
        ingamp::band_edge::write_text [file join $cases offset_${kind}_$name.log] \
            [recorded $run $name [ingamp::band_edge::read_text [file join $folder $log]]]
    }
} on error message {
    puts stderr "record_offset_sweeps: $message"
    exit 1
}
puts "record_offset_sweeps: $name, sweep picks [dict get $swept code], session picks $code\
    from $solved operating points"
