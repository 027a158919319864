# Merges the parallel MOS fingers of an extracted netlist into one device each, with ng

package require Tcl 8.6

namespace eval ::merge_fingers {
    variable geometry {ad as pd ps}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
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

# SPICE number with an optional scale suffix (10u, 1.9p, 4meg)
proc ::merge_fingers::number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> value unit]} {
        error "merge_fingers: '$text' is not a number"
    }
    set unit [string tolower $unit]
    foreach {suffix scale} $suffixes {
        if {[string match $suffix* $unit]} {
            return [expr {$value * $scale}]
        }
    }
    return [expr {double($value)}]
}

# Netlist lines with continuations joined
proc ::merge_fingers::lines {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    return $joined
}

# MOS line as a dict, or {} for any other line. Terminals are d g s b.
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
    return [dict create name [lindex $words 0] terminals [lrange $words 1 4] model $model params $params]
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

# Devices in parallel share the model, every parameter but the summed ones, gate, bulk and the
# drain and source in either order
proc ::merge_fingers::key {device} {
    variable geometry
    lassign [dict get $device terminals] d g s b
    set rest [dict remove [dict get $device params] {*}$geometry ng]
    set pair [lsort [list $d $s]]
    return [list [dict get $device model] $g $b $pair [lsort -stride 2 $rest]]
}

# Netlist text in, merged netlist text out
proc ::merge_fingers::merge {text} {
    variable geometry
    set out {}
    set merged {}
    set subcircuits 0
    set ends 0
    foreach line [lines $text] {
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
        set key [key $device]
        set params [dict get $device params]
        set ng [expr {[dict exists $params ng] ? [number [dict get $params ng]] : 1}]
        if {![dict exists $merged $key]} {
            set total [dict create w 0.0 ng 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
            dict set merged $key [dict create first $device total $total]
            lappend out [list device $key]
        }
        set entry [dict get $merged $key]
        set total [dict get $entry total]
        set swapped [expr {[lindex [dict get $device terminals] 0] ne [lindex [dict get $entry first terminals] 0]}]
        dict set total w [expr {[dict get $total w] + [number [dict get $params w]]}]
        dict set total ng [expr {[dict get $total ng] + round($ng)}]
        foreach quantity $geometry {
            set target $quantity
            if {$swapped && $quantity in {ad as pd ps}} {
                set target [string map {ad as as ad pd ps ps pd} $quantity]
            }
            if {[dict exists $params $quantity]} {
                dict set total $target [expr {[dict get $total $target] + [number [dict get $params $quantity]]}]
            }
        }
        dict set entry total $total
        dict set merged $key $entry
    }
    if {$subcircuits == 0 || $subcircuits != $ends} {
        error "merge_fingers: the netlist has $subcircuits .subckt and $ends .ends lines"
    }
    if {[dict size $merged] == 0} {
        error "merge_fingers: the netlist has no MOS device"
    }

    set result {}
    foreach item $out {
        lassign $item kind value
        if {$kind eq "line"} {
            lappend result $value
            continue
        }
        set entry [dict get $merged $value]
        set first [dict get $entry first]
        set total [dict get $entry total]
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
        lappend result [join $words " "]
    }
    return [join $result \n]
}

proc ::merge_fingers::main {input output} {
    set channel [open $input r]
    set text [read $channel]
    close $channel
    set merged [merge $text]
    set channel [open $output w]
    puts $channel $merged
    close $channel
    set before [llength [regexp -all -inline -line {^X\S*\s.*\ssg13_(?:lv|hv)_(?:nmos|pmos)\s} $text]]
    set after [llength [regexp -all -inline -line {^X\S*\s.*\ssg13_(?:lv|hv)_(?:nmos|pmos)\s} $merged]]
    set tiles [llength [regexp -all -inline -line -nocase {^X\S*\s+\S+\s+\S+\s+cap_cmim\s} $merged]]
    puts "merge_fingers: $before MOS fingers merged into $after devices, $tiles MIM kept apart, $output"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh scripts/merge_fingers.tcl EXTRACTED.spice MERGED.spice"
        exit 2
    }
    if {[catch {::merge_fingers::main {*}$argv} message]} {
        puts stderr $message
        exit 1
    }
}
