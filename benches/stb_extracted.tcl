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

proc deck {header netlist broken top fixture codes modes} {
    set lines [list "* ingamp common-mode loop on the simulated core, opened at the sink gates" \
        ".param mode_v=0 code=8 offset=0"]
    foreach path [list $header $netlist $broken $top $fixture] {
        lappend lines ".include \"$path\""
    }
    lappend lines "" \
        "vsupply vdd 0 {vdd}" \
        "vcm cm_in 0 {vdd/2}" \
        "rinp cm_in inp 10k" \
        "rinn cm_in inn 10k" \
        "xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 loop_amp loop_sink ingamp_break" \
        "" \
        "* voltage and current injection between the amplifier and the sink gates" \
        "vinj loop_sink loop_amp dc 0 ac 1" \
        "iinj 0 loop_sink dc 0 ac 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "let supply = v(vdd)" \
        "set vsupply = \"\$&supply\""
    foreach mode $modes {
        lappend lines [expr {$mode eq "eog" ? "alter vmode dc = \$vsupply" : "alter vmode dc = 0"}]
        foreach code $codes {
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend lines [expr {($code >> $bit) & 1 ? "alter vtrim$bit dc = \$vsupply" : "alter vtrim$bit dc = 0"}]
            }
            lappend lines \
                "alter vinj acmag=1" \
                "alter iinj acmag=0" \
                "ac dec 50 0.01 10meg" \
                "let tv = -v(loop_amp)/v(loop_sink)" \
                "set tv_plot = \$curplot" \
                "alter vinj acmag=0" \
                "alter iinj acmag=1" \
                "ac dec 50 0.01 10meg" \
                "let ti = i(vinj)/(1-i(vinj))" \
                "let tv = {\$tv_plot}.tv" \
                "let tv_re = real(tv)" \
                "let tv_im = imag(tv)" \
                "let ti_re = real(ti)" \
                "let ti_im = imag(ti)" \
                "wrdata stb_extracted_${mode}_code$code.txt tv_re tv_im ti_re ti_im"
        }
    }
    lappend lines "echo \"stb_done = 1\"" ".endc" ".end"
    return "[join $lines \n]\n"
}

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
        [deck $header $netlist $broken_file $top_file $fixture $codes $modes] stb_done

    puts stderr "stb_extracted: loop opened at net [dict get $broken net], [llength [dict get $broken sinks]] sink devices"
    set figures [list "loop_sink_devices = [llength [dict get $broken sinks]]"]
    foreach mode $modes {
        foreach code $codes {
            set columns [ingamp::wrdata::read_wrdata [file join $folder stb_extracted_${mode}_code$code.txt]]
            lassign [ingamp::loop::record_margin $columns] crossover margin low_db
            lappend figures {*}[ingamp::loop::point_lines extracted $mode $code $crossover $margin $low_db]
        }
    }
} on error message {
    puts stderr "stb_extracted: $message"
    exit 1
}
puts [join $figures \n]
