# ingamp common-mode loop phase margin on the simulated core netlist (the merged extraction in a
# sign-off run): the loop is opened in a copy of the core at the gates of its controlled folding
# sinks, which benches/lib/loop_break.tcl finds by connectivity, and read by two-injection

set root [pwd]
source [file join $root benches lib band_edge.tcl]
source [file join $root benches lib wrdata.tcl]
source [file join $root benches lib loop.tcl]
source [file join $root benches lib loop_break.tcl]

# the code range's ends and the start code, in both modes
set codes {0 8 15}
set modes {emg eog}

try {
    set folder [ingamp::band_edge::environment SIGNOFF_DIR]
    set header [ingamp::band_edge::environment SIGNOFF_HEADER]
    set netlist [ingamp::band_edge::environment SIGNOFF_NETLIST]
    set fixture [ingamp::band_edge::fixture_file $root]

    # the core's copy, opened at the sink gates, and the top level around it
    set broken [ingamp::loop_break::copy [ingamp::loop_break::read_text $netlist] \
        ingamp_core ingamp_core_break {outp outn} vcn vss]
    set broken_file [ingamp::band_edge::write_text [file join $folder core_break.spice] [dict get $broken text]]
    set top [ingamp::loop_break::top_copy \
        [ingamp::loop_break::read_text [ingamp::band_edge::top_file $root]] \
        ingamp ingamp_core ingamp_core_break ingamp_break]
    set top_file [ingamp::band_edge::write_text [file join $folder top_break.spice] $top]

    ingamp::band_edge::simulate $folder stb_extracted \
        [ingamp::loop_break::deck "* ingamp common-mode loop on the simulated core, opened at the sink gates" \
        [list $header $netlist $broken_file $top_file $fixture] ingamp_break stb_extracted $codes $modes] stb_done

    puts stderr "stb_extracted: loop opened at net [dict get $broken net], [llength [dict get $broken sinks]] sink devices"
    set figures [list "loop_sink_devices = [llength [dict get $broken sinks]]"]
    lappend figures {*}[ingamp::loop::record_lines $folder stb_extracted extracted $modes $codes]
} on error message {
    puts stderr "stb_extracted: $message"
    exit 1
}
puts [join $figures \n]
