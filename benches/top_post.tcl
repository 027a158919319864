# top post-processing: the logic's pins between the frames, and recovery after EOG

set root [pwd]
source [file join $root benches lib wrdata.tcl]
source [file join $root benches lib band_edge.tcl]

# level of each configuration pin between the frames (code 9, short frame ignored)
set expected {
    mode_10ms 0
    trim3_10ms 1
    trim0_10ms 1
    mode_25ms 0
    mode_35ms 1
    mode_45ms 0
}

try {
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; signoff runs this script after the deck"
    }
    set log [ingamp::band_edge::read_text [file join $env(SIGNOFF_DIR) run.log]]

    # d_cosim only warns when the compiled logic is missing or its ports differ
    foreach pattern {{mismatched XSPICE/co-simulator} {Unable to open}} {
        if {[string first $pattern $log] >= 0} {
            error "the co-simulated logic did not load: the log says \"$pattern\""
        }
    }
    set levels [ingamp::band_edge::measures $log [concat vdd_end [dict keys $expected]]]
    set supply [dict get $levels vdd_end]
    dict for {name level} $expected {
        set fraction [expr {[dict get $levels $name] / $supply}]
        if {$level ? $fraction < 0.9 : $fraction > 0.1} {
            error "$name is [format %.3f [dict get $levels $name]] V, not [expr {$level ? "high" : "low"}]"
        }
    }

    # output common mode back within 5 mV of its EMG level after the frame at 40 ms
    set f0 101.318359375
    set period [expr {1.0 / $f0}]
    set stop [expr {3 * $period}]
    set columns [ingamp::wrdata::read_run_file top_wave.txt]
    set times [ingamp::wrdata::column $columns time]
    set before [ingamp::wrdata::window $times $columns [expr {$stop - $period}] $stop]
    set reference [ingamp::wrdata::mean [dict get $before ocm]]
    set recovery [ingamp::wrdata::recovery_time $times [ingamp::wrdata::column $columns ocm] 40e-3 $reference 5e-3]
} on error message {
    puts stderr "top: $message"
    exit 1
}
puts "recovery_ms = [format %.4g [expr {$recovery * 1e3}]]"
