# ingamp flow bench: ingamp_ctrl through the kit's stock OpenROAD flow, timed at the slow and fast corners

set root [pwd]
source [file join $root benches lib flow.tcl]

set platform ihp-sg13g2
set libraries {
    slow sg13g2_stdcell_slow_1p08V_125C.lib
    fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
set threads 2

proc environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

try {
    set start [clock seconds]
    set folder [environment SIGNOFF_DIR]
    set flow_home [environment FLOW_HOME]
    set work [file join $folder orfs]
    set platform_dir [file join $flow_home platforms $platform]

    # synthesis to detailed route, every result inside this run's folder. The stock flow's make
    # runs apart from any make that started this bench, whose -j and jobserver in MAKEFLAGS
    # would run the flow's steps out of order
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }
    set make_log [file join $folder orfs.log]
    if {[catch {exec make -C $flow_home DESIGN_CONFIG=[file join $root flow config.mk] \
            WORK_HOME=$work NUM_CORES=$threads route >& $make_log}]} {
        error "the flow failed, see $make_log"
    }
    set results [file join $work results $platform ingamp_ctrl base]
    set logs [file join $work logs $platform ingamp_ctrl base]
    set odb [file join $results 5_route.odb]
    if {![file isfile $odb]} {
        error "the flow wrote no $odb"
    }

    # each corner in its own session
    set setup {}
    set hold {}
    foreach {corner library} $libraries {
        set sta_log [file join $folder sta_$corner.log]
        set ::env(INGAMP_ODB) $odb
        set ::env(INGAMP_LIB) [file join $platform_dir lib $library]
        set ::env(INGAMP_SDC) [file join $root flow constraint.sdc]
        set ::env(INGAMP_RCX) [file join $platform_dir rcx_patterns.rules]
        set ::env(INGAMP_CORNER) $corner
        if {[catch {exec openroad -no_init -no_splash -threads $threads -exit \
                [file join $root flow sta.tcl] >& $sta_log}]} {
            error "timing at the $corner corner failed, see $sta_log"
        }
        set slacks [ingamp::flow::corner_slacks [read_text $sta_log] $corner]
        puts "$corner corner: setup [dict get $slacks setup] ns, hold [dict get $slacks hold] ns"
        lappend setup [dict get $slacks setup]
        lappend hold [dict get $slacks hold]
    }

    set violations [ingamp::flow::route_violations [read_text [file join $logs 5_2_route.log]]]
    set reports [file join $work reports $platform ingamp_ctrl base]
    set listed [ingamp::flow::report_violations [read_text [file join $reports 5_route_drc.rpt]]]
    if {$listed != $violations} {
        error "the router's log counts $violations violations but its report lists $listed"
    }

    puts "setup_slack_ns = [ingamp::flow::worst $setup]"
    puts "hold_slack_ns = [ingamp::flow::worst $hold]"
    puts "route_violations = $violations"
    puts "flow_run_s = [expr {[clock seconds] - $start}]"
} on error {message} {
    puts stderr "flow: $message"
    exit 1
}
