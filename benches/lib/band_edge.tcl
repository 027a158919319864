# ingamp band-edge decks, ngspice runs and their measures

package require Tcl 8.6
package provide ingamp::band_edge 1.0

namespace eval ::ingamp::band_edge {
    # mode: pin level and passband frequency of the gain reference
    variable modes {
        emg {level 0 passband_hz 100}
        eog {level 1 passband_hz 1}
    }
    # half power
    variable drop_db 3.0103
    variable points_per_decade 100
}

proc ::ingamp::band_edge::read_text {path} {
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

proc ::ingamp::band_edge::write_text {path text} {
    set channel [open $path w]
    try {
        puts -nonewline $channel $text
    } finally {
        close $channel
    }
    return $path
}

proc ::ingamp::band_edge::mode_setting {mode key} {
    variable modes
    if {![dict exists $modes $mode]} {
        error "band edge: unknown mode \"$mode\" (emg or eog)"
    }
    return [dict get $modes $mode $key]
}

# The channel's top level and the benches' fixture, which every deck includes from the project
proc ::ingamp::band_edge::project_file {root parts} {
    set path [file join [file normalize $root] {*}$parts]
    if {![file isfile $path]} {
        error "band edge: $path does not exist"
    }
    return $path
}

proc ::ingamp::band_edge::top_file {root} {
    project_file $root {circuits ingamp.spice}
}

proc ::ingamp::band_edge::fixture_file {root} {
    project_file $root {benches fixture.spice}
}

# Header with its temperature and supply replaced, keeping process and seed
proc ::ingamp::band_edge::retarget_header {text temp vdd} {
    set temp_lines 0
    set vdd_lines 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.temp\s+\S+\s*$} $line]} {
            incr temp_lines
            set line ".temp $temp"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=\s*\S+\s*$} $line]} {
            incr vdd_lines
            set line ".param vdd=$vdd"
        } elseif {[regexp -nocase {^\s*\.(temp|param\s+vdd\s*=)} $line]} {
            error "band edge: the header sets temperature or vdd in a form not understood: $line"
        }
        lappend lines $line
    }
    if {$temp_lines != 1 || $vdd_lines != 1} {
        error "band edge: the header has $temp_lines .temp and $vdd_lines vdd lines, not one of each"
    }
    return [join $lines \n]
}

proc ::ingamp::band_edge::deck {includes mode code} {
    variable drop_db
    variable points_per_decade

    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "band edge: code \"$code\" is not 0 to 15"
    }
    set passband [mode_setting $mode passband_hz]

    # the channel fixture (reference, pins, loads) reads mode_v and code
    set lines [list "* ingamp band edge, [string toupper $mode] mode, code $code" \
        ".param mode_v=[mode_setting $mode level] code=$code"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" \
        "vsupply vdd 0 {vdd}" \
        "" \
        "* electrodes" \
        "vinp inp_source 0 dc {vdd/2} ac 0.5" \
        "vinn inn_source 0 dc {vdd/2} ac 0.5 180" \
        "rinp inp_source inp 10k" \
        "rinn inn_source inn 10k" \
        "" \
        "xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 vdd 0 ingamp" \
        "" \
        ".control" \
        "set num_threads=1" \
        "ac dec $points_per_decade [format %g [expr {$passband / 10.0}]] [format %g [expr {$passband * 1000.0}]]" \
        "let gain_diff = vdb(outp,outn)" \
        "meas ac gain_db find gain_diff at=$passband" \
        "let gain_drop = gain_diff - gain_db" \
        "meas ac fc_hz when gain_drop=-$drop_db fall=1 from=$passband" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Values of the named measures in an ngspice log; anything doubtful is an error
proc ::ingamp::band_edge::measures {text names} {
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> name]} {
            if {[string tolower $name] ni $failed} {
                lappend failed [string tolower $name]
            }
        } elseif {[regexp -nocase {^\s*(?:error|fatal)\M(?!\s*=)} $line]
                || [regexp -nocase {simulation\(s\) aborted|interrupted due to error|timestep too small|no such command|is not a valid .* line|undefined parameter|unable to open|too (?:few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt} $line]} {
            lappend errors [string trim $line]
        }
    }
    if {[llength $errors]} {
        error "ngspice reported: [lindex $errors 0]"
    }
    if {[llength $failed]} {
        error "measure [join $failed {, }] failed"
    }

    set values [dict create]
    foreach name $names {
        set found [regexp -all -inline -nocase -line "^\[ \t\]*[string tolower $name]\[ \t\]*=(.*)\$" $text]
        if {[llength $found] == 0} {
            error "measure $name printed no value"
        }
        if {[llength $found] > 2} {
            error "measure $name printed [expr {[llength $found] / 2}] values, not one"
        }
        set value [string trim [lindex $found 1]]
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]
                || !(abs(double($value)) < Inf)} {
            error "measure $name printed \"$value\", which is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Run one deck in its folder, so that no other .spiceinit is read
proc ::ingamp::band_edge::run {folder name includes mode code} {
    set folder [file normalize $folder]
    set deck [write_text [file join $folder $name.sp] [deck $includes $mode $code]]
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    try {
        exec stdbuf -oL ngspice -b $deck >& $log
    } trap CHILDSTATUS {message options} {
        error "ngspice failed on $deck (exit code [lindex [dict get $options -errorcode] 2]); see $log"
    } finally {
        cd $here
    }
    try {
        return [measures [read_text $log] {gain_db fc_hz}]
    } on error message {
        error "$message; see $log"
    }
}
