# worst slacks of the routed ingamp_ctrl at one corner, parasitics from OpenRCX

foreach name {INGAMP_ODB INGAMP_LIB INGAMP_SDC INGAMP_RCX} {
    if {![info exists ::env($name)] || ![file isfile $::env($name)]} {
        puts "sta: $name is unset or names no file"
        exit 1
    }
}
if {![info exists ::env(INGAMP_CORNER)]} {
    puts "sta: INGAMP_CORNER is unset"
    exit 1
}

read_db $::env(INGAMP_ODB)
read_liberty $::env(INGAMP_LIB)
set ::clock_tree_built 1
read_sdc $::env(INGAMP_SDC)

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(INGAMP_RCX)

# reports for the log
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures of this corner
set corner $::env(INGAMP_CORNER)
puts "corner $corner setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "corner $corner hold_slack_ns = [format %.4f [worst_slack -min]]"
