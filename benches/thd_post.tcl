# thd_emg post-processing: THD and gain from ngspice's fourier table of the output

set root [pwd]
source [file join $root benches lib fourier.tcl]

try {
    set log [ingamp::fourier::run_log]
    set figures {}
    set output [ingamp::fourier::analysis $log thd_out]
    set input [ingamp::fourier::analysis $log thd_in]
    set gain [expr {20 * log10([ingamp::fourier::fundamental $output] / [ingamp::fourier::fundamental $input])}]
    lappend figures "thd_pct = [format %.4g [dict get $output thd_pct]]"
    lappend figures "gain_db = [format %.4f $gain]"
} on error message {
    puts stderr "thd_emg: $message"
    exit 1
}
puts [join $figures \n]
