# recovery post-processing: settling of the output common mode (5 mV) and the differential output
# (1 mV) after power-up and after each mode change

set root [pwd]
source [file join $root benches lib wrdata.tcl]
source [file join $root benches lib settling.tcl]

set tail 2e-3
try {
    set columns [ingamp::wrdata::read_run_file recovery_wave.txt]
    set times [ingamp::wrdata::column $columns time]

    # The power-up counts from the first sample, which ngspice writes 0.1 us into the ramp.
    set intervals [list powerup_emg_ms [lindex $times 0] 10e-3 mode_to_eog_ms 10e-3 50e-3 mode_to_emg_ms 50e-3 60e-3]
    set common [ingamp::wrdata::column $columns ocm]
    set difference [ingamp::wrdata::column $columns v(outp,outn)]
    set figures {}
    foreach {name edge end} $intervals {
        set slowest [ingamp::settling::slowest $times $edge $end $tail [list $common 5e-3 $difference 1e-3]]
        lappend figures "$name = [format %.4g [expr {$slowest * 1e3}]]"
    }
} on error message {
    puts stderr "recovery: $message"
    exit 1
}
puts [join $figures \n]
