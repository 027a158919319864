# ingamp loop break: a copy of the core with the common-mode loop opened at the gates of its
# controlled folding sinks, found by connectivity so that a redrawn extraction needs no edit

package require Tcl 8.6
package provide ingamp::loop_break 1.0

namespace eval ::ingamp::loop_break {
    variable mos_models {sg13_lv_nmos nmos sg13_hv_nmos nmos sg13_lv_pmos pmos sg13_hv_pmos pmos}
}

proc ::ingamp::loop_break::read_text {path} {
    if {![file isfile $path]} {
        error "loop break: netlist $path does not exist"
    }
    set channel [open $path r]
    try {
        return [read $channel]
    } finally {
        close $channel
    }
}

# Subcircuits of a netlist as a dict: name -> {ports {...} lines {...}}, with continuation lines
# joined and comments dropped. Lines outside any subcircuit are ignored.
proc ::ingamp::loop_break::subcircuits {text} {
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            if {![llength $joined]} {
                error "loop break: the netlist starts with a continuation line"
            }
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set result [dict create]
    set current {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} {
            continue
        }
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$current ne ""} {
                error "loop break: subcircuit $current has no .ends before [lindex $words 1]"
            }
            if {[llength $words] < 2} {
                error "loop break: a .subckt line has no name"
            }
            set current [lindex $words 1]
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} {
                    error "loop break: subcircuit $current has parameters, which a copy cannot carry"
                }
                lappend ports $word
            }
            dict set result $current [dict create ports $ports lines {}]
        } elseif {$keyword eq ".ends"} {
            if {$current eq ""} {
                error "loop break: .ends outside a subcircuit"
            }
            set current {}
        } elseif {$current ne ""} {
            dict with result $current {
                lappend lines $words
            }
        }
    }
    if {$current ne ""} {
        error "loop break: subcircuit $current has no .ends"
    }
    return $result
}

# One element line as {name nodes model parameters}: an X line's model is its last word before
# the parameters; C and R lines have two nodes and a value
proc ::ingamp::loop_break::element {words} {
    set name [lindex $words 0]
    switch -nocase -- [string index $name 0] {
        x {
            set nodes {}
            set parameters {}
            foreach word [lrange $words 1 end] {
                if {[string first = $word] >= 0} {
                    lappend parameters $word
                } elseif {[llength $parameters]} {
                    error "loop break: \"[join $words]\" has a node after its parameters"
                } else {
                    lappend nodes $word
                }
            }
            if {[llength $nodes] < 2} {
                error "loop break: \"[join $words]\" has no nodes and model"
            }
            return [list $name [lrange $nodes 0 end-1] [lindex $nodes end] $parameters]
        }
        c - r {
            if {[llength $words] < 4} {
                error "loop break: \"[join $words]\" is not a two-terminal element with a value"
            }
            return [list $name [lrange $words 1 2] [string toupper [string index $name 0]] [lrange $words 3 end]]
        }
        default {
            error "loop break: \"[join $words]\" is an element that a copy cannot carry"
        }
    }
}

# Elements of a subcircuit with every level below it expanded. Inner nodes and names take the
# path of their instances, joined by "__".
proc ::ingamp::loop_break::flatten {circuits name {nodes {}} {path {}}} {
    if {![dict exists $circuits $name]} {
        error "loop break: the netlist has no subcircuit $name"
    }
    set ports [dict get $circuits $name ports]
    if {$path ne "" && [llength $nodes] != [llength $ports]} {
        error "loop break: an instance of $name has [llength $nodes] nodes for [llength $ports] ports"
    }
    set map [dict create]
    foreach port $ports node $nodes {
        if {$path ne ""} {
            dict set map $port $node
        }
    }
    set elements {}
    foreach words [dict get $circuits $name lines] {
        if {[string match .* [lindex $words 0]]} {
            error "loop break: $name holds \"[join $words]\", which a copy cannot carry"
        }
        lassign [element $words] element_name element_nodes model parameters
        set mapped {}
        foreach node $element_nodes {
            if {[dict exists $map $node]} {
                lappend mapped [dict get $map $node]
            } elseif {$path eq "" || $node eq "0"} {
                lappend mapped $node
            } else {
                lappend mapped ${path}__$node
            }
        }
        if {$path eq ""} {
            set full $element_name
        } elseif {[string match {[CR]} $model]} {
            # a primitive keeps its letter in front
            set full "[string index $element_name 0]_${path}__$element_name"
        } else {
            set full ${path}__$element_name
        }
        if {[dict exists $circuits $model] && ![string match {[CR]} $model]} {
            if {[llength $parameters]} {
                error "loop break: instance $full passes parameters to $model"
            }
            lappend elements {*}[flatten $circuits $model $mapped $full]
        } else {
            lappend elements [list $full $mapped $model $parameters]
        }
    }
    return $elements
}

# MOS devices of a flat element list: name -> {type drain gate source bulk}
proc ::ingamp::loop_break::devices {elements} {
    variable mos_models
    set result [dict create]
    foreach element $elements {
        lassign $element name nodes model
        if {[dict exists $mos_models $model]} {
            if {[llength $nodes] != 4} {
                error "loop break: MOS device $name has [llength $nodes] terminals, not 4"
            }
            dict set result $name [list [dict get $mos_models $model] {*}$nodes]
        }
    }
    return $result
}

# Channel ends (drain and source, which an extraction may swap) of every device on a node
proc ::ingamp::loop_break::channel_index {devices} {
    set index [dict create]
    dict for {name device} $devices {
        lassign $device type drain gate source
        dict lappend index $drain $name
        if {$source ne $drain} {
            dict lappend index $source $name
        }
    }
    return $index
}

proc ::ingamp::loop_break::other_end {device node} {
    lassign $device type drain gate source
    return [expr {$drain eq $node ? $source : $drain}]
}

# A series stack of NMOS devices with one gate, from a device on node `from` down to `rail`:
# the devices in order, or {} where the chain leaves the pattern. An inner node carries the
# channel ends of exactly two devices of the stack.
proc ::ingamp::loop_break::stack {devices index first from rail} {
    set chain [list $first]
    set gate [lindex [dict get $devices $first] 2]
    set node [other_end [dict get $devices $first] $from]
    while {$node ne $rail} {
        set on_node [dict get $index $node]
        if {[llength $on_node] != 2} {
            return {}
        }
        set next [lindex $on_node [expr {[lindex $on_node 0] eq [lindex $chain end]}]]
        lassign [dict get $devices $next] type drain next_gate
        if {$type ne "nmos" || $next_gate ne $gate || $next in $chain} {
            return {}
        }
        lappend chain $next
        set node [other_end [dict get $devices $next] $node]
    }
    return $chain
}

# The loop's break point: the internal net that gates NMOS sink stacks on the folding nodes
# below the NMOS cascodes (gate on the port `cascode`, channel on an output) and also gates its
# own diode. Returns {net sinks folds diode}, sinks being every device of the sink stacks.
proc ::ingamp::loop_break::find {elements ports outputs cascode rail} {
    foreach port [concat $outputs [list $cascode $rail]] {
        if {$port ni $ports} {
            error "loop break: $port is not a port of the core"
        }
    }
    set devices [devices $elements]
    set index [channel_index $devices]

    # folding nodes, below the NMOS cascodes of the outputs
    set folds {}
    set cascodes {}
    foreach output $outputs {
        foreach name [expr {[dict exists $index $output] ? [dict get $index $output] : {}}] {
            lassign [dict get $devices $name] type drain gate
            if {$type eq "nmos" && $gate eq $cascode} {
                lappend cascodes $name
                set fold [other_end [dict get $devices $name] $output]
                if {$fold ni $folds} {
                    lappend folds $fold
                }
            }
        }
    }
    if {[llength $folds] < 2} {
        error "loop break: [llength $folds] folding nodes below NMOS cascodes gated by $cascode, not one for each output"
    }

    # sink stacks on each folding node, by gate
    set sinks [dict create]
    foreach fold $folds {
        foreach name [dict get $index $fold] {
            lassign [dict get $devices $name] type
            if {$type ne "nmos" || $name in $cascodes} {
                continue
            }
            set chain [stack $devices $index $name $fold $rail]
            if {![llength $chain]} {
                error "loop break: NMOS $name on folding node $fold is no series stack to $rail"
            }
            set gate [lindex [dict get $devices $name] 2]
            dict lappend sinks $gate [list $fold $chain]
        }
    }
    set candidates {}
    dict for {gate stacks} $sinks {
        if {$gate ni $ports} {
            lappend candidates $gate
        }
    }
    if {[llength $candidates] != 1} {
        error "loop break: [llength $candidates] internal nets gate the folding sinks ([join $candidates {, }]), not one"
    }
    set net [lindex $candidates 0]
    set sink_devices {}
    set sink_folds {}
    foreach entry [dict get $sinks $net] {
        lassign $entry fold chain
        lappend sink_devices {*}$chain
        if {$fold ni $sink_folds} {
            lappend sink_folds $fold
        }
    }
    if {[llength $sink_folds] != [llength $folds]} {
        error "loop break: $net gates sinks on [llength $sink_folds] of the [llength $folds] folding nodes"
    }

    # its diode: a stack from the net to the rail gated by the net itself
    set diode {}
    foreach name [expr {[dict exists $index $net] ? [dict get $index $net] : {}}] {
        lassign [dict get $devices $name] type drain gate
        if {$type eq "nmos" && $gate eq $net} {
            set diode [stack $devices $index $name $net $rail]
            if {[llength $diode]} {
                break
            }
        }
    }
    if {![llength $diode]} {
        error "loop break: $net has no NMOS diode to $rail, so it is not the loop's current mirror"
    }
    return [list $net $sink_devices $folds $diode]
}

# A net name not used in the elements, from a wish
proc ::ingamp::loop_break::free_name {elements ports wish} {
    set used [dict create]
    foreach port $ports {
        dict set used $port 1
    }
    foreach element $elements {
        foreach node [lindex $element 1] {
            dict set used $node 1
        }
    }
    set name $wish
    set count 0
    while {[dict exists $used $name]} {
        set name ${wish}_[incr count]
    }
    return $name
}

# The copy: subcircuit `copy` with the core's ports, then the loop's net on the amplifier's side
# and the sinks' gates, which no longer connect to it
proc ::ingamp::loop_break::copy {text core copy outputs cascode rail} {
    set circuits [subcircuits $text]
    if {![dict exists $circuits $core]} {
        error "loop break: the netlist has no subcircuit $core"
    }
    set ports [dict get $circuits $core ports]
    set elements [flatten $circuits $core]
    lassign [find $elements $ports $outputs $cascode $rail] net sinks
    set sink_net [free_name $elements $ports ${net}_sink]

    set lines [list ".subckt $copy [join $ports] $net $sink_net"]
    foreach element $elements {
        lassign $element name nodes model parameters
        if {$name in $sinks} {
            lset nodes 1 $sink_net
        }
        if {[string match {[CR]} $model]} {
            lappend lines [join [concat [list $name] $nodes $parameters]]
        } else {
            lappend lines [join [concat [list $name] $nodes [list $model] $parameters]]
        }
    }
    lappend lines ".ends $copy"
    return [dict create text "[join $lines \n]\n" net $net sink_net $sink_net sinks $sinks]
}

# The top level with its core instance replaced by the copy, both loop nets brought out as
# two more ports after the top's own
proc ::ingamp::loop_break::top_copy {text top core core_copy top_copy} {
    set circuits [subcircuits $text]
    if {![dict exists $circuits $top]} {
        error "loop break: the top level has no subcircuit $top"
    }
    set ports [dict get $circuits $top ports]
    set found 0
    set lines [list ".subckt $top_copy [join $ports] loop_amp loop_sink"]
    foreach words [dict get $circuits $top lines] {
        lassign [element $words] name nodes model parameters
        if {$model eq $core} {
            incr found
            set words [concat [list $name] $nodes {loop_amp loop_sink} [list $core_copy] $parameters]
        }
        lappend lines [join $words]
    }
    if {$found != 1} {
        error "loop break: $top holds $found instances of $core, not one"
    }
    lappend lines ".ends $top_copy"
    return "[join $lines \n]\n"
}

# A copy of one subcircuit with a net opened at every MOS gate on it: the gates move to a new
# net, and both come out as two more ports after the subcircuit's own
proc ::ingamp::loop_break::gate_copy {text name copy net} {
    variable mos_models
    set circuits [subcircuits $text]
    if {![dict exists $circuits $name]} {
        error "loop break: the netlist has no subcircuit $name"
    }
    set ports [dict get $circuits $name ports]
    if {$net in $ports} {
        error "loop break: $net is a port of $name, so the loop does not close inside it"
    }
    set elements {}
    foreach words [dict get $circuits $name lines] {
        lappend elements [element $words]
    }
    set sink_net [free_name $elements $ports ${net}_sink]
    set lines [list ".subckt $copy [join $ports] $net $sink_net"]
    set gates 0
    set others 0
    foreach item $elements {
        lassign $item element nodes model parameters
        if {[dict exists $mos_models $model] && [lindex $nodes 1] eq $net} {
            lset nodes 1 $sink_net
            incr gates
        } elseif {$net in $nodes} {
            incr others
        }
        if {[string match {[CR]} $model]} {
            lappend lines [join [concat [list $element] $nodes $parameters]]
        } else {
            lappend lines [join [concat [list $element] $nodes [list $model] $parameters]]
        }
    }
    if {!$gates || !$others} {
        error "loop break: $net in $name has $gates MOS gates and $others other terminals, so there is no loop to open"
    }
    lappend lines ".ends $copy"
    return [dict create text "[join $lines \n]\n" net $net sink_net $sink_net gates $gates]
}

# Two-injection deck around a top-level copy whose two last ports are the loop's amplifier side
# (loop_amp) and driven side (loop_sink); each mode and code writes PREFIX_MODE_codeCODE.txt
proc ::ingamp::loop_break::deck {title includes top prefix codes modes} {
    set lines [list $title ".param mode_v=0 code=8 offset=0"]
    foreach path $includes {
        lappend lines ".include \"$path\""
    }
    lappend lines "" \
        "vsupply vdd 0 {vdd}" \
        "vcm cm_in 0 {vdd/2}" \
        "rinp cm_in inp 10k" \
        "rinn cm_in inn 10k" \
        "xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 loop_amp loop_sink $top" \
        "" \
        "* voltage and current injection between the amplifier and the driven gates" \
        "vinj loop_sink loop_amp dc 0 ac 1" \
        "iinj 0 loop_sink dc 0 ac 0" \
        "" \
        ".control" \
        "set num_threads=1" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "op" \
        "let supply = v(vdd)" \
        "set vsupply = \"\$&supply\""
    foreach mode $modes {
        lappend lines [expr {$mode eq "eog" ? "alter vmode dc = \$vsupply" : "alter vmode dc = 0"}]
        foreach code $codes {
            for {set bit 0} {$bit < 4} {incr bit} {
                lappend lines [expr {($code >> $bit) & 1 ? "alter vtrim$bit dc = \$vsupply" : "alter vtrim$bit dc = 0"}]
            }
            lappend lines \
                "alter vinj acmag=1" \
                "alter iinj acmag=0" \
                "ac dec 50 0.01 10meg" \
                "let tv = -v(loop_amp)/v(loop_sink)" \
                "set tv_plot = \$curplot" \
                "alter vinj acmag=0" \
                "alter iinj acmag=1" \
                "ac dec 50 0.01 10meg" \
                "let ti = i(vinj)/(1-i(vinj))" \
                "let tv = {\$tv_plot}.tv" \
                "let tv_re = real(tv)" \
                "let tv_im = imag(tv)" \
                "let ti_re = real(ti)" \
                "let ti_im = imag(ti)" \
                "wrdata ${prefix}_${mode}_code$code.txt tv_re tv_im ti_re ti_im"
        }
    }
    lappend lines "echo \"stb_done = 1\"" ".endc" ".end"
    return "[join $lines \n]\n"
}
