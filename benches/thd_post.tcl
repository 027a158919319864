# thd_emg post-processing: THD and gain of the differential output over its last four periods,
# without and with the electrodes' DC difference

set root [pwd]
source [file join $root benches lib spectrum.tcl]

set f0 101.318359375
try {
    set figures {}
    foreach {file suffix} {thd_wave.txt "" thd_wave_dc_limit.txt _dc_limit} {
        set columns [ingamp::spectrum::read_run_file $file]
        set times [ingamp::spectrum::column $columns time]
        set output [ingamp::spectrum::harmonics $times [ingamp::spectrum::column $columns v(outp,outn)] $f0 4 9]
        set input [ingamp::spectrum::harmonics $times [ingamp::spectrum::column $columns v(inp,inn)] $f0 4 1]
        lappend figures "thd${suffix}_pct = [format %.4g [ingamp::spectrum::thd_percent $output]]"
        lappend figures "gain${suffix}_db = [format %.4f [expr {20 * log10([lindex $output 0 0] / [lindex $input 0 0])}]]"
    }
} on error message {
    puts stderr "thd_emg: $message"
    exit 1
}
puts [join $figures \n]
