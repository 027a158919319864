# ingamp follower-bias loop phase margin: the loop is opened at the gate that it drives (net va
# of the output stage) in a copy of the core's schematic, and read by two-injection in each mode

set root [pwd]
source [file join $root benches lib band_edge.tcl]
source [file join $root benches lib wrdata.tcl]
source [file join $root benches lib loop.tcl]
source [file join $root benches lib loop_break.tcl]

# The loop holds vg3 for every unit; the trim code only moves the output nodes' capacitance
set codes {8}
set modes {emg eog}
set blocks {ingamp_input ingamp_cmfb ingamp_varactor ingamp_mode}

try {
    set folder [ingamp::band_edge::environment SIGNOFF_DIR]
    set header [ingamp::band_edge::environment SIGNOFF_HEADER]
    set netlist [ingamp::band_edge::environment SIGNOFF_NETLIST]
    set fixture [ingamp::band_edge::fixture_file $root]

    # The sign-off simulates the drawn core from its extraction, where the loop's net sits inside
    # the flat cell, so the copy is built from the schematics of the core's blocks.
    set includes [list $header $netlist]
    foreach block $blocks {
        lappend includes [ingamp::band_edge::project_file $root [list circuits $block.spice]]
    }
    set output [ingamp::loop_break::gate_copy \
        [ingamp::loop_break::read_text [ingamp::band_edge::project_file $root {circuits ingamp_output.spice}]] \
        ingamp_output ingamp_output_break va]
    lappend includes [ingamp::band_edge::write_text [file join $folder output_break.spice] [dict get $output text]]

    set core [ingamp::loop_break::top_copy \
        [ingamp::loop_break::read_text [ingamp::band_edge::project_file $root {circuits ingamp_core.spice}]] \
        ingamp_core ingamp_output ingamp_output_break core_replica_break]
    lappend includes [ingamp::band_edge::write_text [file join $folder core_break.spice] $core]
    set top [ingamp::loop_break::top_copy \
        [ingamp::loop_break::read_text [ingamp::band_edge::top_file $root]] \
        ingamp ingamp_core core_replica_break ingamp_replica_break]
    lappend includes [ingamp::band_edge::write_text [file join $folder top_break.spice] $top] $fixture

    ingamp::band_edge::simulate $folder stb_replica \
        [ingamp::loop_break::deck "* ingamp follower-bias loop, opened at the gates on va" \
            $includes ingamp_replica_break stb_replica $codes $modes] stb_done

    set figures {}
    lappend figures {*}[ingamp::loop::record_lines $folder stb_replica replica $modes $codes]
} on error message {
    puts stderr "stb_replica: $message"
    exit 1
}
puts [join $figures \n]
