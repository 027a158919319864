# Loop break of the stb_extracted bench

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib loop_break.tcl]

# An extraction-like core: drain and source swapped on some devices, a two-device sink stack on
# each folding node, fixed sinks on the port nb, the loop's diode, a wire capacitor and the
# amplifier's drain on the loop net
set flat {* core, extracted
.subckt core outp outn vcn nb vref vdd vss
X1 outp vcn f1 vss sg13_lv_nmos w=10u l=2u ng=1
X2 f2 vcn outn vss sg13_lv_nmos w=10u l=2u ng=1
X3 vss nb f1 vss sg13_lv_nmos w=12u l=80u ng=3
X4 f2 nb vss vss sg13_lv_nmos w=12u l=80u ng=3
X5 f1 loop s1 vss sg13_lv_nmos w=12u l=10u ng=24
X6 vss loop s1 vss sg13_lv_nmos w=12u l=10u ng=24
X7 s2 loop f2 vss sg13_lv_nmos w=12u l=10u ng=24
X8 s2 loop vss vss sg13_lv_nmos w=12u l=10u ng=24
X9 loop loop vss vss sg13_lv_nmos w=1u l=10u
+ ng=2
X10 loop vref ta ta sg13_lv_pmos w=10u l=2u ng=1
X11 ta vref vdd vdd sg13_lv_pmos w=10u l=2u ng=1
Cw1 loop vss 1.5e-15
Cw2 outp loop 2e-16
.ends core
}

# The same loop drawn as a hierarchy with a stacked diode
set hierarchy {
.subckt sense outp outn vref ncm vdd vss
xpa ncm vref vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xd_1 ncm ncm d1 vss sg13_lv_nmos w=1u l=10u ng=2
xd_2 d1 ncm vss vss sg13_lv_nmos w=1u l=10u ng=2
xcw ncm vss cparasitic c=10f
.ends sense
.subckt fold out vcn nb ncm vss
xcas out vcn f vss sg13_lv_nmos w=10u l=2u ng=1
xfix f nb vss vss sg13_lv_nmos w=12u l=80u ng=3
xcm_1 f ncm c1 vss sg13_lv_nmos w=12u l=10u ng=24
xcm_2 c1 ncm vss vss sg13_lv_nmos w=12u l=10u ng=24
c1 f vss 1f
.ends fold
.subckt core outp outn vcn nb vref vdd vss
xfold_p outp vcn nb ncm vss fold
xfold_n outn vcn nb ncm vss fold
xsense outp outn vref ncm vdd vss sense
.ends core
}

proc break_copy {text} {
    ingamp::loop_break::copy $text core core_break {outp outn} vcn vss
}

proc line_of {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    return {}
}

test flat-known {the sink stacks of the loop net move to its sink side, nothing else does} -body {
    set copy [break_copy $flat]
    set text [dict get $copy text]
    list [dict get $copy net] [dict get $copy sink_net] [lsort [dict get $copy sinks]] \
        [line_of $text .subckt] [lindex [line_of $text X6] 2] [lindex [line_of $text X7] 2] \
        [lrange [line_of $text X9] 1 4] [line_of $text Cw1] [lrange [line_of $text X3] 1 4]
} -result {loop loop_sink {X5 X6 X7 X8} {.subckt core_break outp outn vcn nb vref vdd vss loop loop_sink} loop_sink loop_sink {loop loop vss vss} {Cw1 loop vss 1.5e-15} {vss nb f1 vss}}

test flat-continuation {a continued device line keeps its parameters} -body {
    line_of [dict get [break_copy $flat] text] X9
} -result {X9 loop loop vss vss sg13_lv_nmos w=1u l=10u ng=2}

test hierarchy-known {a hierarchical core is flattened and broken at the same sinks} -body {
    set copy [break_copy $hierarchy]
    set text [dict get $copy text]
    list [dict get $copy net] [lsort [dict get $copy sinks]] \
        [lrange [line_of $text xsense__xd_2] 1 4] [line_of $text c_xfold_p__c1] \
        [lrange [line_of $text xfold_n__xcm_1] 1 4]
} -result {ncm {xfold_n__xcm_1 xfold_n__xcm_2 xfold_p__xcm_1 xfold_p__xcm_2} {xsense__d1 ncm vss vss} {c_xfold_p__c1 xfold_p__f vss 1f} {xfold_n__f ncm_sink xfold_n__c1 vss}}

test name-taken {the sink net takes a name that the core does not use} -body {
    set text [string map {"X11 ta vref vdd vdd" "X11 ta loop_sink vdd vdd"} $flat]
    set text [string map {"vref vdd vss\n" "vref vdd vss loop_sink\n"} $text]
    dict get [break_copy $text] sink_net
} -result {loop_sink_1}

test project-core {the project's core schematic breaks at ncm, on input-stage sinks only} -body {
    set text {}
    foreach file [glob -directory [file join $root circuits] ingamp_*.spice] {
        append text [ingamp::loop_break::read_text $file] \n
    }
    set copy [ingamp::loop_break::copy $text ingamp_core ingamp_core_break {outp outn} vcn vss]
    set outside {}
    foreach sink [dict get $copy sinks] {
        if {![string match xinput__* $sink]} {
            lappend outside $sink
        }
    }
    list [dict get $copy net] [expr {[llength [dict get $copy sinks]] >= 2}] $outside
} -result {ncm 1 {}}

test missing-file {a missing netlist fails} -body {
    ingamp::loop_break::read_text [file join $root tests cases no_such_netlist.spice]
} -returnCodes error -match glob -result {*does not exist*}

test missing-core {a netlist without the core fails} -body {
    ingamp::loop_break::copy $flat ingamp_core ingamp_core_break {outp outn} vcn vss
} -returnCodes error -match glob -result {*no subcircuit ingamp_core*}

test garbled-device {a device line without nodes fails} -body {
    break_copy [string map {"X11 ta vref vdd vdd sg13_lv_pmos" "X11"} $flat]
} -returnCodes error -match glob -result {*has no nodes and model*}

test garbled-mos {a MOS line with three terminals fails} -body {
    break_copy [string map {"X10 loop vref ta ta" "X10 loop vref ta"} $flat]
} -returnCodes error -match glob -result {*3 terminals, not 4*}

test unknown-element {an element that a copy cannot carry fails} -body {
    break_copy [string map {"Cw1 loop vss 1.5e-15" "Q1 loop vss vdd npn"} $flat]
} -returnCodes error -match glob -result {*cannot carry*}

test unterminated {a subcircuit without .ends fails} -body {
    break_copy [string map {".ends core" ""} $flat]
} -returnCodes error -match glob -result {*has no .ends*}

test no-diode {a loop net without its diode fails} -body {
    break_copy [string map {"X9 loop loop vss vss" "X9 loop vref vss vss"} $flat]
} -returnCodes error -match glob -result {*has no NMOS diode*}

test two-nets {two internal nets on the sinks fail} -body {
    break_copy [string map {"X3 vss nb f1" "X3 vss other f1" "X4 f2 nb vss" "X4 f2 other vss"} $flat]
} -returnCodes error -match glob -result {*2 internal nets*}

test one-side {a loop net on one folding node only fails} -body {
    break_copy [string map {"X7 s2 loop f2" "X7 s2 nb f2" "X8 s2 loop vss" "X8 s2 nb vss"} $flat]
} -returnCodes error -match glob -result {*on 1 of the 2 folding nodes*}

test broken-stack {a sink that does not reach the rail fails} -body {
    break_copy [string map {"X6 vss loop s1" "X6 vdd loop s1"} $flat]
} -returnCodes error -match glob -result {*no series stack to vss*}

test no-cascodes {a core without NMOS cascodes on its outputs fails} -body {
    break_copy [string map {"X1 outp vcn f1" "X1 outp vref f1" "X2 f2 vcn outn" "X2 f2 vref outn"} $flat]
} -returnCodes error -match glob -result {*0 folding nodes*}

test missing-port {a port name that the core lacks fails} -body {
    ingamp::loop_break::copy $flat core core_break {outp outn} vcas vss
} -returnCodes error -match glob -result {*vcas is not a port*}

# The top level around the copy
set top {
.subckt ingamp inp inn outp outn vdd vss
xbias ibias pb vdd vss ingamp_bias
xcore inp inn outp outn pb vdd vss ingamp_core
xwell pb vss cparasitic c=46p
.ends ingamp
}

test top-known {the core instance takes the copy with both loop nets after its own} -body {
    set text [ingamp::loop_break::top_copy $top ingamp ingamp_core ingamp_core_break ingamp_break]
    list [line_of $text .subckt] [line_of $text xcore] [line_of $text xwell]
} -result {{.subckt ingamp_break inp inn outp outn vdd vss loop_amp loop_sink} {xcore inp inn outp outn pb vdd vss loop_amp loop_sink ingamp_core_break} {xwell pb vss cparasitic c=46p}}

test top-no-core {a top level without the core instance fails} -body {
    ingamp::loop_break::top_copy [string map {ingamp_core other_core} $top] ingamp ingamp_core ingamp_core_break ingamp_break
} -returnCodes error -match glob -result {*0 instances of ingamp_core*}

# A follower-bias loop: the amplifier drives va, which gates one follower; a capacitor and the
# amplifier's own drain stay on the amplifier's side
set stage {
.subckt stage out vref vdd vss
xamp va vref ta vss sg13_hv_nmos w=4u l=2u ng=1
xload va ma vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xbuf vss va vg3 vg3 sg13_lv_pmos w=1u l=1u ng=1
xf vdd vg3 out vss sg13_lv_nmos w=0.15u l=10u ng=1
xc va vss cap_cmim w=20u l=20u
.ends stage
}

test gate-copy-known {only the MOS gate on the net moves to the driven side} -body {
    set copy [ingamp::loop_break::gate_copy $stage stage stage_break va]
    list [dict get $copy gates] [dict get $copy sink_net] \
        [regexp {\nxbuf vss va_sink vg3 vg3 } [dict get $copy text]] \
        [regexp {\nxamp va vref ta vss } [dict get $copy text]] \
        [regexp {\nxc va vss cap_cmim } [dict get $copy text]] \
        [regexp {^\.subckt stage_break out vref vdd vss va va_sink\n} [dict get $copy text]]
} -result {1 va_sink 1 1 1 1}

test gate-copy-port {a net that is a port does not close the loop inside the subcircuit} -body {
    ingamp::loop_break::gate_copy $stage stage stage_break vref
} -returnCodes error -match glob -result {*vref is a port of stage*}

test gate-copy-no-gate {a net with no MOS gate on it has no loop to open} -body {
    ingamp::loop_break::gate_copy $stage stage stage_break ta
} -returnCodes error -match glob -result {*ta in stage has 0 MOS gates*}

test gate-copy-missing {a subcircuit that the netlist lacks fails} -body {
    ingamp::loop_break::gate_copy $stage output output_break va
} -returnCodes error -match glob -result {*no subcircuit output*}

test gate-copy-garbled {a garbled element line fails} -body {
    ingamp::loop_break::gate_copy [string map {{xc va vss cap_cmim} {qc va vss cap_cmim}} $stage] stage stage_break va
} -returnCodes error -match glob -result {*cannot carry*}

cleanupTests
