# top post-processing: EMG gain at f0 before the mode changes, and recovery after EOG

set root [pwd]
source [file join $root benches lib spectrum.tcl]

set f0 101.318359375
set period [expr {1.0 / $f0}]
try {
    set columns [ingamp::spectrum::read_run_file top_wave.txt]
    set times [ingamp::spectrum::column $columns time]

    # two whole periods ending just before the switch to EOG at 30 ms
    set stop [expr {3 * $period}]
    set output [ingamp::spectrum::harmonics $times [ingamp::spectrum::column $columns v(outp,outn)] $f0 2 1 $stop]
    set input [ingamp::spectrum::harmonics $times [ingamp::spectrum::column $columns v(inp,inn)] $f0 2 1 $stop]
    set gain [expr {20 * log10([lindex $output 0 0] / [lindex $input 0 0])}]

    # output common mode back within 5 mV of its EMG level after the return at 40 ms
    set before [ingamp::spectrum::window $times $columns [expr {$stop - $period}] $stop]
    set reference [ingamp::spectrum::mean [dict get $before ocm]]
    set recovery [ingamp::spectrum::recovery_time $times [ingamp::spectrum::column $columns ocm] 40e-3 $reference 5e-3]
} on error message {
    puts stderr "top: $message"
    exit 1
}
puts "gain_emg_db = [format %.4f $gain]"
puts "recovery_ms = [format %.4g [expr {$recovery * 1e3}]]"
