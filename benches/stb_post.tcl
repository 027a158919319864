# stb_cmfb post-processing: phase margin of the common-mode loop at every mode and trim code

set root [pwd]
source [file join $root benches lib wrdata.tcl]
source [file join $root benches lib loop.tcl]

try {
    set figures {}
    foreach mode {emg eog} {
        for {set code 0} {$code <= 15} {incr code} {
            set columns [ingamp::wrdata::read_run_file stb_${mode}_code$code.txt]
            lassign [ingamp::loop::record_margin $columns] crossover margin low_db
            lappend figures {*}[ingamp::loop::point_lines "" $mode $code $crossover $margin $low_db]
        }
    }
} on error message {
    puts stderr "stb_cmfb: $message"
    exit 1
}
puts [join $figures \n]
