# ingamp trim decks (band edge and output offset), ngspice runs and their measures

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
    # Largest distance of the output common mode from mid-supply in a valid operating point.
    # At the end offset codes one EOG output clips and the common mode moves by 60 mV.
    variable common_tolerance 0.15
    # offset pins, two's complement
    variable offset_lowest -16
    variable offset_highest 15
    # a decimal number as ngspice prints it
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
}

proc ::ingamp::band_edge::offset_codes {} {
    variable offset_lowest
    variable offset_highest
    set codes {}
    for {set offset $offset_lowest} {$offset <= $offset_highest} {incr offset} {
        lappend codes $offset
    }
    return $codes
}

# A variable that signoff sets for a command bench
proc ::ingamp::band_edge::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; signoff runs this bench"
    }
    return $::env($name)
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

# Settings: offset (code -16 to 15, 0 by default) and input_dc (V between the
# electrodes, in series with inp, 0 by default)
proc ::ingamp::band_edge::settings {settings} {
    variable offset_lowest
    variable offset_highest
    set offset 0
    set input_dc 0
    dict for {key value} $settings {
        switch -- $key {
            offset {
                if {![string is integer -strict $value] || $value < $offset_lowest || $value > $offset_highest} {
                    error "band edge: offset code \"$value\" is not $offset_lowest to $offset_highest"
                }
                set offset $value
            }
            input_dc {
                if {![string is double -strict $value] || !(abs($value) < 0.01)} {
                    error "band edge: input DC difference \"$value\" is not a voltage under 10 mV"
                }
                set input_dc $value
            }
            default {
                error "band edge: unknown setting \"$key\""
            }
        }
    }
    return [list $offset $input_dc]
}

proc ::ingamp::band_edge::check_code {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "band edge: code \"$code\" is not 0 to 15"
    }
}

# .nodeset line for the DAC string's taps (within, the prefix of the DAC instance) and vref
# (within, the prefix of the channel), each at its share of the supply
proc ::ingamp::band_edge::string_guess {within outside} {
    set guesses {}
    for {set tap 1} {$tap < 16} {incr tap} {
        lappend guesses [expr {$tap == 8 ? "v(${outside}vref)={vdd/2}" : "v(${within}tap$tap)={vdd*$tap/16}"}]
    }
    return ".nodeset [join $guesses]"
}

# Title, pins, supply, electrodes through their source resistors and the channel.
# The electrodes carry 1 V differential for AC, or 1 mV peak at sine_hz.
# guess 0 leaves out the first guess of the DAC string.
proc ::ingamp::band_edge::circuit {title includes mode code offset input_dc {sine_hz {}} {guess 1}} {
    set inp_dc [expr {$input_dc == 0 ? "{vdd/2}" : "{vdd/2+$input_dc}"}]
    set inn_dc "{vdd/2}"
    if {$sine_hz eq ""} {
        set inp_signal "dc $inp_dc ac 0.5"
        set inn_signal "dc $inn_dc ac 0.5 180"
    } else {
        # a transient takes the sine's own offset, not the dc value
        set inp_signal "sin($inp_dc 0.5m $sine_hz)"
        set inn_signal "sin($inn_dc 0.5m $sine_hz 0 0 180)"
    }

    # the channel fixture (reference, pins, loads) reads mode_v, code and offset
    set lines [list $title \
        ".param mode_v=[mode_setting $mode level] code=$code offset=$offset"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" \
        "vsupply vdd 0 {vdd}" \
        "" \
        "* electrodes" \
        "vinp inp_source 0 $inp_signal" \
        "vinn inn_source 0 $inn_signal" \
        "rinp inp_source inp 10k" \
        "rinn inn_source inn 10k" \
        "" \
        "xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp" \
        ""
    if {$guess} {
        lappend lines \
            "* first guess of the DAC string, each tap at its share of the supply: started from zero," \
            "* Newton steps took the rhigh model to NaN in a few operating points" \
            [string_guess xdut.xdac. xdut.] \
            ""
    }
    return $lines
}

proc ::ingamp::band_edge::deck {includes mode code {settings {}} {guess 1}} {
    variable drop_db
    variable points_per_decade

    check_code $code
    lassign [settings $settings] offset input_dc
    set passband [mode_setting $mode passband_hz]

    set lines [circuit "* ingamp band edge, [string toupper $mode] mode, code $code, offset $offset" \
        $includes $mode $code $offset $input_dc {} $guess]
    # the AC analysis solves its own operating point; keepopinfo keeps it as the plot op1, so
    # the outputs' DC comes from the same solution and no second operating point is solved
    lappend lines ".control" \
        "set num_threads=1" \
        "option keepopinfo" \
        "ac dec $points_per_decade [format %g [expr {$passband / 10.0}]] [format %g [expr {$passband * 1000.0}]]" \
        "let gain_diff = vdb(outp,outn)" \
        "meas ac gain_db find gain_diff at=$passband" \
        "let gain_drop = gain_diff - gain_db" \
        "meas ac fc_hz when gain_drop=-$drop_db fall=1 from=$passband" \
        "setplot op1" \
        "let offset_out_v = v(outp) - v(outn)" \
        "let common_v = (v(outp) + v(outn)) / 2" \
        "let supply_v = v(vdd)" \
        "echo \"offset_out_v = \$&offset_out_v\"" \
        "echo \"common_v = \$&common_v\"" \
        "echo \"supply_v = \$&supply_v\"" \
        ".endc" \
        ".end"
    return "[join $lines \n]\n"
}

# Name under which the offset deck prints the output at an offset code
proc ::ingamp::band_edge::offset_name {offset} {
    return [expr {$offset < 0 ? "offset_out_n[expr {-$offset}]" : "offset_out_p$offset"}]
}

proc ::ingamp::band_edge::common_name {offset} {
    return [string map {offset_out common} [offset_name $offset]]
}

# Control lines that set the offset pins to one code (high = supply) and print its outputs
proc ::ingamp::band_edge::offset_commands {offset supply} {
    set bits [expr {$offset & 31}]
    set commands {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        lappend commands "alter voffset$bit dc = [expr {($bits >> $bit) & 1 ? $supply : 0}]"
    }
    set name [offset_name $offset]
    set common [common_name $offset]
    lappend commands "op" \
        "let $name = v(outp) - v(outn)" \
        "let $common = (v(outp) + v(outn)) / 2" \
        "echo \"$name = \$&$name\"" \
        "echo \"$common = \$&$common\""
    return $commands
}

# DC output in EOG mode at every offset code, inputs shorted through their
# source resistors; the pins are driven from the supply's own value
proc ::ingamp::band_edge::offset_deck {includes code {settings {}}} {
    check_code $code
    lassign [settings $settings] offset input_dc

    set lines [circuit "* ingamp output offset against the offset code, EOG mode, code $code" \
        $includes eog $code 0 $input_dc]
    # a vector of the first plot is gone after the next op, so the level is kept as a variable
    lappend lines ".control" \
        "set num_threads=1" \
        "op" \
        "let supply_v = v(vdd)" \
        "echo \"supply_v = \$&supply_v\"" \
        "set supply = \"\$&supply_v\""
    foreach offset [offset_codes] {
        lappend lines {*}[offset_commands $offset {$supply}]
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Values of the named measures in an ngspice log; anything doubtful is an error
proc ::ingamp::band_edge::measures {text names} {
    variable number
    set failed {}
    set errors {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error:\s*measure\s+(\S+)} $line -> name]
                || [regexp -nocase {^\s*\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!} $line -> name]} {
            if {[string tolower $name] ni $failed} {
                lappend failed [string tolower $name]
            }
        } elseif {[regexp -nocase {^\s*(?:error|fatal)\M(?!\s*=)} $line]
                || [regexp -nocase {simulation\(s\) aborted|interrupted due to error|timestep too small|nodeset on non-existent node|no such command|is not a valid .* line|undefined parameter|unable to open|too (?:few|many) parameters for subcircuit|could not find a valid modelname|unknown subckt} $line]} {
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
        if {![regexp "^$number\$" $value]
                || !(abs(double($value)) < Inf)} {
            error "measure $name printed \"$value\", which is not a number"
        }
        dict set values $name [expr {double($value)}]
    }
    return $values
}

# Run one deck in its folder, so that no other .spiceinit is read
proc ::ingamp::band_edge::simulate {folder name text names} {
    set folder [file normalize $folder]
    set deck [write_text [file join $folder $name.sp] $text]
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
        return [measures [read_text $log] $names]
    } on error message {
        error "$message; see $log"
    }
}

# An operating point that ngspice reached by a failed homotopy can leave both outputs
# at a rail and still print numbers, so the common mode must be near mid-supply
proc ::ingamp::band_edge::check_common {common supply what} {
    variable common_tolerance
    if {abs($common - $supply / 2.0) > $common_tolerance} {
        error "the output common mode is [format %.3f $common] V with a [format %.3f $supply] V\
            supply $what, so the operating point is not valid"
    }
}

# Whether an ngspice log says that the operating point was not found
proc ::ingamp::band_edge::op_failed {text} {
    regexp -nocase {operating point could not be simulated|transient op failed} $text
}

# The name under which a run that found no operating point from the DAC string's first guess
# is solved again from zero; any other failure (its message and options) is raised again
proc ::ingamp::band_edge::from_zero {folder name message options} {
    set log [file join [file normalize $folder] $name.log]
    if {![file isfile $log] || ![op_failed [read_text $log]]} {
        return -options $options $message
    }
    puts stderr "band edge: $name found no operating point from the first guess;\
        solved again from zero as ${name}_from_zero"
    return ${name}_from_zero
}

# Gain, band edge and output offset of one mode and code. ngspice's Newton steps can run the
# rhigh model to NaN from one start and not from another, so a run that finds no operating point
# from the DAC string's first guess is solved once more from zero, as NAME_from_zero.
proc ::ingamp::band_edge::run {folder name includes mode code {settings {}}} {
    set names {gain_db fc_hz offset_out_v common_v supply_v}
    try {
        set values [simulate $folder $name [deck $includes $mode $code $settings] $names]
    } on error {message options} {
        set name [from_zero $folder $name $message $options]
        set values [simulate $folder $name [deck $includes $mode $code $settings 0] $names]
    }
    try {
        check_common [dict get $values common_v] [dict get $values supply_v] "in $name"
    } on error message {
        error "$message; see [file join [file normalize $folder] $name.log]"
    }
    return $values
}

# Output offset in V for each offset code, as a dict, from one deck that solves every code
proc ::ingamp::band_edge::offset_run {folder name includes code {settings {}}} {
    set names supply_v
    foreach offset [offset_codes] {
        lappend names [offset_name $offset] [common_name $offset]
    }
    set values [simulate $folder $name [offset_deck $includes $code $settings] $names]
    return [offset_outputs $values "see [file join [file normalize $folder] $name.log]"]
}

# Readings of the offset deck, each checked for a valid operating point
proc ::ingamp::band_edge::offset_outputs {values where} {
    set outputs [dict create]
    foreach offset [offset_codes] {
        try {
            check_common [dict get $values [common_name $offset]] [dict get $values supply_v] \
                "at offset code $offset"
        } on error message {
            error "$message; $where"
        }
        dict set outputs $offset [dict get $values [offset_name $offset]]
    }
    return $outputs
}

# Offset session: one ngspice kept open in pipe mode on the offset circuit, which solves
# only the codes that the trim search asks for. From zero or from the DAC string's guess,
# ngspice's direct Newton steps on the channel end in NaN and each operating point takes
# dynamic gmin stepping (about 1400 iterations, 2 to 4 s on the extracted core). So after its
# first code the session loads the circuit again with that solution as the first guess at
# every node that the code does not drive, and each further code then takes 5 to 20 iterations.
namespace eval ::ingamp::band_edge {
    # by handle: log, channel, supply, the readings so far, the folder, name, includes, code and
    # settings of its deck, and whether the circuit carries a solved code's guess (warm)
    variable sessions [dict create]
    variable session_count 0
    # lines that one command may print before its end marker
    variable session_lines 100000
    # nodes that an offset code drives to a rail: the pins, their sources' nodes and the
    # offset DAC's select lines
    variable offset_driven {^(offset[0-4](_d)?|xdut\.xoffset\.select[0-4](_b)?)$}
}

# guess 0 leaves out the DAC string's first guess; extra lines go before .end
proc ::ingamp::band_edge::session_deck {includes code {settings {}} {guess 1} {extra {}}} {
    check_code $code
    lassign [settings $settings] offset input_dc
    set lines [circuit "* ingamp output offset, one offset code at a time, EOG mode, code $code" \
        $includes eog $code 0 $input_dc {} $guess]
    lappend lines {*}$extra ".end"
    return "[join $lines \n]\n"
}

# .nodeset lines from the node voltages that ngspice's wrnodev wrote at one offset code,
# without the nodes that the code drives, as the first guess at any other code
proc ::ingamp::band_edge::solution_guess {text} {
    variable offset_driven
    variable number
    set guesses {}
    set pins {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {![regexp "^\\.ic v\\((\[^()\\s\]+)\\) = ($number)\$" $line -> node value]} {
            error "band edge: unparsed line in the solved node voltages: \"$line\""
        }
        if {[regexp $offset_driven $node]} {
            if {[regexp {^offset[0-4]$} $node]} {
                lappend pins $node
            }
            continue
        }
        lappend guesses ".nodeset v($node)=$value"
    }
    set pins [lsort -unique $pins]
    if {[llength $pins] != 5} {
        error "band edge: the solved node voltages hold [llength $pins] of the five offset pins"
    }
    return "[join $guesses \n]\n"
}

# Load the session's circuit again with its first solution as the guess (see above)
proc ::ingamp::band_edge::warm_start {session} {
    variable sessions
    set state [dict get $sessions $session]
    set base [file join [dict get $state folder] [dict get $state name]]
    session_command $session [list "wrnodev ${base}_solved.ic"] {}
    set guess [write_text ${base}_guess.spice [solution_guess [read_text ${base}_solved.ic]]]
    set deck [write_text ${base}_warm.sp [session_deck [dict get $state includes] \
        [dict get $state code] [dict get $state settings] 0 [list ".include \"$guess\""]]]
    session_command $session [list remcirc "source $deck"] {}
    dict set sessions $session warm 1
}

proc ::ingamp::band_edge::offset_session {folder name includes code {settings {}} {guess 1}} {
    variable sessions
    variable session_count

    set folder [file normalize $folder]
    set deck [write_text [file join $folder $name.sp] [session_deck $includes $code $settings $guess]]
    set log [file join $folder $name.log]
    write_text $log ""
    set here [pwd]
    cd $folder
    try {
        set channel [open "|[list stdbuf -oL ngspice -p $deck] 2>@1" r+]
    } finally {
        cd $here
    }
    fconfigure $channel -buffering line -translation lf
    set session "offset_session[incr session_count]"
    dict set sessions $session [dict create log $log channel $channel supply {} readings [dict create] \
        folder $folder name $name includes $includes code $code settings $settings warm 0]

    try {
        set values [session_command $session [list "set num_threads=1" \
            "let supply_v = @vsupply\[dc\]" "echo \"supply_v = \$&supply_v\""] supply_v]
    } on error message {
        catch {offset_close $session}
        error $message
    }
    dict set sessions $session supply [dict get $values supply_v]
    return $session
}

# Offset code of a part by the trim's search (ingamp::trim::choose_offset, from trim/trim.tcl) in
# one session, with the slope of the readings around it. A session that finds no operating point
# at some code from the DAC string's first guess is run once more from zero, as NAME_from_zero.
# Returns a dict: trim (choose_offset's result), step (V a code) and operating_points.
proc ::ingamp::band_edge::offset_search {folder name includes code {settings {}}} {
    foreach guess {1 0} {
        set session [offset_session $folder $name $includes $code $settings $guess]
        try {
            set trim [ingamp::trim::choose_offset [list ingamp::band_edge::offset_reading $session]]
            set chosen [dict get $trim code]
            set lower [expr {max($chosen - 1, $ingamp::trim::offset_lowest)}]
            set upper [expr {min($chosen + 1, $ingamp::trim::offset_highest)}]
            set step [expr {abs([offset_reading $session $upper] - [offset_reading $session $lower])
                / double($upper - $lower)}]
            set operating_points [dict size [offset_readings $session]]
            return [dict create trim $trim step $step operating_points $operating_points]
        } on error {message options} {
            if {!$guess} {
                return -options $options $message
            }
            set name [from_zero $folder $name $message $options]
        } finally {
            catch {offset_close $session}
        }
    }
}

# Send commands, read up to their end marker, and return the named values
proc ::ingamp::band_edge::session_command {session commands names} {
    variable sessions
    variable session_lines

    if {![dict exists $sessions $session]} {
        error "band edge: no open offset session \"$session\""
    }
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    set marker "end_of_command_[clock clicks]"
    try {
        foreach command $commands {
            puts $channel $command
        }
        puts $channel "echo $marker"
        flush $channel
    } on error message {
        error "ngspice stopped before it took its commands ($message); see $log"
    }

    set text {}
    set done 0
    for {set count 0} {$count < $session_lines} {incr count} {
        if {[gets $channel line] < 0} {
            break
        }
        if {[string trim $line] eq $marker} {
            set done 1
            break
        }
        append text $line \n
    }
    set output [open $log a]
    puts -nonewline $output $text
    close $output
    if {!$done && [eof $channel]} {
        error "ngspice ended before it finished its commands; see $log"
    }
    if {!$done} {
        error "ngspice printed $count lines without finishing its commands; see $log"
    }
    try {
        return [measures $text $names]
    } on error message {
        error "$message; see $log"
    }
}

# Output offset in V at one offset code, checked for a valid operating point; a code
# already solved is not solved again
proc ::ingamp::band_edge::offset_reading {session offset} {
    variable sessions
    variable offset_lowest
    variable offset_highest

    if {![dict exists $sessions $session]} {
        error "band edge: no open offset session \"$session\""
    }
    if {![string is integer -strict $offset] || $offset < $offset_lowest || $offset > $offset_highest} {
        error "band edge: offset code \"$offset\" is not $offset_lowest to $offset_highest"
    }
    if {[dict exists $sessions $session readings $offset]} {
        return [dict get $sessions $session readings $offset]
    }

    set supply [dict get $sessions $session supply]
    set name [offset_name $offset]
    set common [common_name $offset]
    set values [session_command $session [offset_commands $offset $supply] [list $name $common]]
    try {
        check_common [dict get $values $common] $supply "at offset code $offset"
    } on error message {
        error "$message; see [dict get $sessions $session log]"
    }
    dict set sessions $session readings $offset [dict get $values $name]
    if {![dict get $sessions $session warm]} {
        warm_start $session
    }
    return [dict get $values $name]
}

# Readings so far, as a dict of offset code and output offset
proc ::ingamp::band_edge::offset_readings {session} {
    variable sessions
    if {![dict exists $sessions $session]} {
        error "band edge: no open offset session \"$session\""
    }
    return [dict get $sessions $session readings]
}

proc ::ingamp::band_edge::offset_close {session} {
    variable sessions
    if {![dict exists $sessions $session]} {
        return
    }
    set channel [dict get $sessions $session channel]
    set log [dict get $sessions $session log]
    dict unset sessions $session
    catch {
        puts $channel quit
        flush $channel
    }
    set output [open $log a]
    catch {puts -nonewline $output [read $channel]}
    close $output
    if {[catch {close $channel} message]} {
        error "ngspice did not end cleanly ($message); see $log"
    }
}
