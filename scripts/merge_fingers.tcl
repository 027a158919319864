# Merges the MOS fingers of an extracted netlist back into the schematic's instances, one device each with ng

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] model_range.tcl]

namespace eval ::merge_fingers {
    variable geometry {ad as pd ps}
}

proc ::merge_fingers::number {text} {
    if {[catch {::model_range::number $text} value]} {
        error "merge_fingers: $value"
    }
    return $value
}

# key=value words of a device line, lower-case keys; w and l must be there
proc ::merge_fingers::parameters {words line} {
    set params {}
    foreach word $words {
        if {![regexp {^([A-Za-z_]+)=(\S+)$} $word -> key value]} {
            error "merge_fingers: '$word' in '$line' is not a parameter"
        }
        dict set params [string tolower $key] $value
    }
    foreach key {w l} {
        if {![dict exists $params $key]} {
            error "merge_fingers: '$line' has no $key"
        }
    }
    return $params
}

# MOS line of the extraction as a dict, or {} for any other line. Terminals are d g s b.
proc ::merge_fingers::device {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || [llength $words] < 6} {
        return {}
    }
    set model [lindex $words 5]
    if {![regexp {^sg13_(lv|hv)_(nmos|pmos)$} $model]} {
        return {}
    }
    set params [parameters [lrange $words 6 end] $line]
    return [dict create name [lindex $words 0] terminals [string tolower [lrange $words 1 4]] model $model params $params]
}

# MIM tile line, checked and kept as it is: 1 for a MIM, 0 for any other line
proc ::merge_fingers::mim {line} {
    set words [regexp -all -inline {\S+} $line]
    if {![string match -nocase x* [lindex $words 0]] || [lsearch -exact -nocase $words cap_cmim] < 0} {
        return 0
    }
    if {[llength $words] < 4 || [string tolower [lindex $words 3]] ne "cap_cmim"} {
        error "merge_fingers: '$line' is not a two-terminal cap_cmim"
    }
    set sizes [parameters [lrange $words 4 end] $line]
    foreach key {w l} {
        if {[number [dict get $sizes $key]] <= 0} {
            error "merge_fingers: '$line' has a $key that is not above zero"
        }
    }
    return 1
}

# Fingers and instances in parallel share the model, gate, bulk, the drain and source in either
# order, the length and the finger width (um, to 1 nm)
proc ::merge_fingers::key {model terminals l finger} {
    lassign $terminals d g s b
    return [list [string tolower $model] $g $b [lsort [list $d $s]] [format %.3f $l] [format %.3f $finger]]
}

# The key with every net that not both sides name as ?
proc ::merge_fingers::blurred {key named} {
    lassign $key model g b pair l finger
    lassign [lmap net [list $g $b {*}$pair] {expr {[dict exists $named $net] ? $net : "?"}}] g b d s
    return [list $model $g $b [lsort [list $d $s]] $l $finger]
}

proc ::merge_fingers::describe {key} {
    lassign $key model g b pair l finger
    return "$model g=$g b=$b d,s=[join $pair ,] $finger x $l um"
}

# Subcircuits of a schematic text as {name {ports lines}}, with the .param values of every file
# read. Each .include is read from the working folder, or else beside the file that names it.
proc ::merge_fingers::read_schematic {text {folder .} {found {}}} {
    if {![dict exists $found subcircuits]} {
        set found [dict create subcircuits {} params {}]
    }
    set lines [::model_range::lines $text]
    if {[catch {::model_range::parameters $lines} params]} {
        error "merge_fingers: schematic: $params"
    }
    dict set found params [dict merge [dict get $found params] $params]
    set name ""
    foreach item $lines {
        lassign $item number line
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> path]} {
            if {![file isfile $path]} {
                set path [file join $folder $path]
            }
            if {![file isfile $path]} {
                error "merge_fingers: schematic: the included $path does not exist"
            }
            set channel [open $path r]
            set included [read $channel]
            close $channel
            set found [read_schematic $included [file dirname $path] $found]
        } elseif {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name ports]} {
            set name [string tolower $name]
            dict set found subcircuits $name [list [string tolower [regexp -all -inline {\S+} $ports]] {}]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set name ""
        } elseif {$name ne "" && ![regexp {^\s*(\*|$)} $line]} {
            lassign [dict get $found subcircuits $name] ports body
            dict set found subcircuits $name [list $ports [lappend body $line]]
        }
    }
    return $found
}

# MOS instances of one subcircuit, flattened with the extraction's net names (x1/n becomes x1_n):
# a list of {name key ng}
proc ::merge_fingers::instances {schematic top {prefix ""} {nets {}}} {
    set subcircuits [dict get $schematic subcircuits]
    set params [dict get $schematic params]
    set top [string tolower $top]
    if {![dict exists $subcircuits $top]} {
        error "merge_fingers: the schematic has no subcircuit $top"
    }
    lassign [dict get $subcircuits $top] ports lines
    if {$prefix eq ""} {
        foreach port $ports {
            dict set nets $port $port
        }
    }
    set found {}
    foreach line $lines {
        set words [string tolower [regexp -all -inline {\S+} $line]]
        set local [lindex $words 0]
        if {[catch {::model_range::device $line $params} mos]} {
            error "merge_fingers: schematic $top.$local: $mos"
        }
        if {$mos ne {}} {
            lassign $mos - model l finger ng
            set terminals [lmap net [lrange $words 1 4] {
                expr {[dict exists $nets $net] ? [dict get $nets $net] : "$prefix$net"}
            }]
            lappend found [list $prefix$local [key $model $terminals $l $finger] $ng]
            continue
        }
        set plain [lsearch -all -inline -not -regexp $words {=}]
        set child [lindex $plain end]
        if {[string match x* $local] && [dict exists $subcircuits $child]} {
            set child_ports [lindex [dict get $subcircuits $child] 0]
            set connected [lrange $plain 1 end-1]
            if {[llength $connected] != [llength $child_ports]} {
                error "merge_fingers: schematic $top.$local connects [llength $connected] nets to the [llength $child_ports] ports of $child"
            }
            set child_nets {}
            foreach port $child_ports net $connected {
                dict set child_nets $port [expr {[dict exists $nets $net] ? [dict get $nets $net] : "$prefix$net"}]
            }
            lappend found {*}[instances $schematic $child "$prefix${local}_" $child_nets]
        }
    }
    return $found
}

# Extracted netlist text and the schematic's instances in, merged netlist text out.
#
# The fingers of one key go to the schematic's instances of that key in turn, ng fingers to each,
# so that separate instances stay separate devices with their own mismatch. The extraction does
# not name the inner nets of a series stack, so where a net is named on one side only, keys are
# compared with that net blurred: each set of fingers in parallel goes to a set of instances in
# parallel with the same count of fingers. A shorted dummy, which the schematic does not hold,
# merges with the dummies of its net and size.
proc ::merge_fingers::merge {text instances} {
    set out {}
    set fingers {}
    set subcircuits 0
    set ends 0
    foreach line [::model_range::lines $text] {
        set line [lindex $line 1]
        if {[regexp -nocase {^\s*\.subckt\s} $line]} {
            incr subcircuits
        }
        if {[regexp -nocase {^\s*\.ends} $line]} {
            incr ends
        }
        if {[mim $line]} {
            lappend out [list line $line]
            continue
        }
        set device [device $line]
        if {$device eq {}} {
            lappend out [list line $line]
            continue
        }
        set params [dict get $device params]
        set ng [expr {[dict exists $params ng] ? [number [dict get $params ng]] : 1}]
        set l [expr {[number [dict get $params l]] * 1e6}]
        set finger [expr {[number [dict get $params w]] * 1e6 / $ng}]
        set key [key [dict get $device model] [dict get $device terminals] $l $finger]
        if {![dict exists $fingers $key]} {
            lappend out [list device $key]
        }
        dict lappend fingers $key [dict set device count [expr {round($ng)}]]
    }
    if {$subcircuits == 0 || $subcircuits != $ends} {
        error "merge_fingers: the netlist has $subcircuits .subckt and $ends .ends lines"
    }
    if {[dict size $fingers] == 0} {
        error "merge_fingers: the netlist has no MOS device"
    }

    # nets that both sides name
    set extracted_nets {}
    dict for {key list} $fingers {
        foreach net [dict get [lindex $list 0] terminals] {
            dict set extracted_nets $net 1
        }
    }
    set named {}
    set wanted {}
    foreach instance $instances {
        lassign $instance name key ng
        lassign $key - g b pair
        foreach net [list $g $b {*}$pair] {
            if {[dict exists $extracted_nets $net]} {
                dict set named $net 1
            }
        }
        dict lappend wanted $key [list $name $ng]
    }

    # sets of fingers and of instances in parallel, by blurred key
    set devices {}
    set drawn_sets {}
    dict for {key list} $fingers {
        set count 0
        foreach device $list {
            incr count [dict get $device count]
        }
        if {[llength [lsort -unique [dict get [lindex $list 0] terminals]]] == 1 && ![dict exists $wanted $key]} {
            dict set devices $key [list $list]
            continue
        }
        dict lappend drawn_sets [blurred $key $named] [list $count $key]
    }
    set wanted_sets {}
    dict for {key owners} $wanted {
        set count 0
        foreach owner $owners {
            incr count [lindex $owner 1]
        }
        dict lappend wanted_sets [blurred $key $named] [list $count $key]
    }

    # each set of fingers to a set of instances with as many fingers
    dict for {blur sets} $drawn_sets {
        set drawn [lsort -integer -index 0 $sets]
        set total [::tcl::mathop::+ {*}[lmap item $drawn {lindex $item 0}]]
        if {![dict exists $wanted_sets $blur]} {
            error "merge_fingers: $total extracted fingers of [describe $blur] match no schematic instance"
        }
        set owned [lsort -integer -index 0 [dict get $wanted_sets $blur]]
        set counts [lmap item $drawn {lindex $item 0}]
        set needed [lmap item $owned {lindex $item 0}]
        if {$counts ne $needed} {
            set names [concat {*}[lmap item $owned {lmap owner [dict get $wanted [lindex $item 1]] {lindex $owner 0}}]]
            set held [::tcl::mathop::+ {*}$needed]
            if {[llength $drawn] == 1 && [llength $owned] == 1} {
                set shape ""
            } else {
                set shape " (in sets of [join [lsort -unique $counts] ,] against [join [lsort -unique $needed] ,])"
            }
            error "merge_fingers: $total extracted fingers of [describe $blur], but the schematic's\
                [llength $names] instances ([join [lrange $names 0 3] {, }][expr {[llength $names] > 4 ? ", ..." : ""}])\
                hold $held$shape"
        }
        foreach item $drawn owner_item $owned {
            dict set devices [lindex $item 1] [split_fingers [dict get $fingers [lindex $item 1]] \
                [dict get $wanted [lindex $owner_item 1]]]
        }
        dict unset wanted_sets $blur
    }
    dict for {blur sets} $wanted_sets {
        set first [lindex [dict get $wanted [lindex $sets 0 1]] 0 0]
        error "merge_fingers: the schematic's $first ([describe $blur]) has no finger in the extraction"
    }

    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        foreach group [dict get $devices $value] {
            lappend result [joined $group]
        }
    }
    return [join $result \n]
}

# Parallel fingers shared out to parallel instances in turn, ng fingers to each
proc ::merge_fingers::split_fingers {list owners} {
    set groups {}
    set group {}
    set owner 0
    set count 0
    foreach device $list {
        lappend group $device
        incr count [dict get $device count]
        if {$count > [lindex $owners $owner 1]} {
            error "merge_fingers: a merged finger of [dict get $device name] spans two schematic instances"
        }
        if {$count == [lindex $owners $owner 1]} {
            lappend groups $group
            set group {}
            set count 0
            incr owner
        }
    }
    return $groups
}

# One device line from parallel fingers: the first finger's name and terminals, widths, finger
# counts and junction geometry summed, areas exchanged where a finger is drawn the other way round
proc ::merge_fingers::joined {group} {
    variable geometry
    set first [lindex $group 0]
    set total [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
    foreach device $group {
        set params [dict get $device params]
        set swapped [expr {[lindex [dict get $device terminals] 0] ne [lindex [dict get $first terminals] 0]}]
        dict set total w [expr {[dict get $total w] + [number [dict get $params w]]}]
        dict incr total ng [dict get $device count]
        foreach quantity $geometry {
            set target $quantity
            if {$swapped} {
                set target [string map {ad as as ad pd ps ps pd} $quantity]
            }
            if {[dict exists $params $quantity]} {
                dict set total $target [expr {[dict get $total $target] + [number [dict get $params $quantity]]}]
            }
        }
    }
    set params [dict get $first params]
    foreach quantity {w ng ad as pd ps} {
        if {$quantity in {w ng} || [dict exists $params $quantity]} {
            dict set params $quantity [format %.6g [dict get $total $quantity]]
        }
    }
    set words [list [dict get $first name] {*}[dict get $first terminals] [dict get $first model]]
    dict for {key value} $params {
        lappend words $key=$value
    }
    return [join $words " "]
}

proc ::merge_fingers::main {input schematic_path output} {
    foreach path [list $input $schematic_path] {
        if {![file isfile $path]} {
            error "merge_fingers: $path does not exist"
        }
    }
    set channel [open $input r]
    set text [read $channel]
    close $channel
    if {![regexp -line -nocase {^\s*\.subckt\s+(\S+)} $text -> top]} {
        error "merge_fingers: $input has no .subckt"
    }
    set channel [open $schematic_path r]
    set schematic [read_schematic [read $channel] [file dirname $schematic_path]]
    close $channel
    set instances [instances $schematic $top]
    set merged [merge $text $instances]
    set channel [open $output w]
    puts $channel $merged
    close $channel
    set pattern {^X\S*\s.*\ssg13_(?:lv|hv)_(?:nmos|pmos)\s}
    set before [llength [regexp -all -inline -line $pattern $text]]
    set after [llength [regexp -all -inline -line $pattern $merged]]
    set tiles [llength [regexp -all -inline -line -nocase {^X\S*\s+\S+\s+\S+\s+cap_cmim\s} $merged]]
    puts "merge_fingers: $before MOS fingers merged into $after devices for [llength $instances] schematic instances\
        and [expr {$after - [llength $instances]}] dummies, $tiles MIM kept apart, $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice SCHEMATIC.spice MERGED.spice"
        exit 2
    }
    if {[catch {::merge_fingers::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
