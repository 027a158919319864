# stb_cmfb post-processing: phase margin of the common-mode loop in each mode

set root [pwd]
source [file join $root benches lib wrdata.tcl]
source [file join $root benches lib loop.tcl]

try {
    set figures {}
    foreach mode {emg eog} {
        set columns [ingamp::wrdata::read_run_file stb_$mode.txt]
        set gains {}
        foreach a [ingamp::wrdata::column $columns tv_re] b [ingamp::wrdata::column $columns tv_im] \
                c [ingamp::wrdata::column $columns ti_re] d [ingamp::wrdata::column $columns ti_im] {
            lappend gains [ingamp::loop::combine [list $a $b] [list $c $d]]
        }
        lassign [ingamp::loop::margin [ingamp::wrdata::column $columns frequency] $gains] crossover margin low_db
        lappend figures "pm_deg = [format %.4g $margin]" "ugf_hz = [format %.5g $crossover]" \
            "loop_gain_db = [format %.4g $low_db]"
    }
} on error message {
    puts stderr "stb_cmfb: $message"
    exit 1
}
puts [join $figures \n]
