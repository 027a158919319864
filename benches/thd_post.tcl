# thd_emg post-processing: THD and gain from ngspice's fourier tables, without and with the
# electrodes' DC difference

set root [pwd]
source [file join $root benches lib fourier.tcl]

try {
    set log [ingamp::fourier::run_log]
    set figures {}
    foreach {run suffix} {thd "" thd_dc_limit _dc_limit} {
        set output [ingamp::fourier::analysis $log ${run}_out]
        set input [ingamp::fourier::analysis $log ${run}_in]
        set gain [expr {20 * log10([ingamp::fourier::fundamental $output] / [ingamp::fourier::fundamental $input])}]
        lappend figures "thd${suffix}_pct = [format %.4g [dict get $output thd_pct]]"
        lappend figures "gain${suffix}_db = [format %.4f $gain]"
    }
} on error message {
    puts stderr "thd_emg: $message"
    exit 1
}
puts [join $figures \n]
