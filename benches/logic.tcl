# ingamp logic bench: ingamp_ctrl with the model, and its reset test, in Icarus

set root [pwd]
source [file join $root benches lib logic.tcl]

try {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set; signoff runs this bench"
    }
    set folder $::env(SIGNOFF_DIR)
    set ctrl [file join $root logic ingamp_ctrl.sv]
    set model [file join $root model ingamp_model.sv]
    set parameters [file join $root model ingamp_model_tt.params]

    set failures [ingamp::logic::model_bench $root $ctrl $model $parameters $folder]
    set unknown [ingamp::logic::reset_test $root $ctrl $folder]
    puts "failures = $failures"
    puts "unknown_outputs = $unknown"
} on error {message} {
    puts stderr "logic: $message"
    exit 1
}
