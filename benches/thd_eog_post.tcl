# thd_eog post-processing: THD and gain from ngspice's fourier tables at 0.1 mV and 0.2 mV peak

set root [pwd]
source [file join $root benches lib fourier.tcl]

try {
    set log [ingamp::fourier::run_log]
    set figures {}
    foreach suffix {"" _high} {
        set output [ingamp::fourier::analysis $log thd_eog${suffix}_out]
        set input [ingamp::fourier::fundamental [ingamp::fourier::analysis $log thd_eog${suffix}_in]]
        lappend figures "thd_eog${suffix}_pct = [format %.4g [dict get $output thd_pct]]"
        lappend figures "input_eog${suffix}_mv = [format %.4g [expr {$input * 1e3}]]"
        lappend figures "gain_eog${suffix}_db = [format %.4f [expr {20 * log10([ingamp::fourier::fundamental $output] / $input)}]]"
    }
} on error message {
    puts stderr "thd_eog: $message"
    exit 1
}
puts [join $figures \n]
