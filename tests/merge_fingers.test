# Finger merging of the extracted core netlist

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts merge_fingers.tcl]

set three_fingers {* three fingers of one varactor, a capacitor and a MIM
.subckt bank gate vctrl vss
X0 vss gate vss vctrl sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X1 vss gate vss vctrl sg13_hv_pmos ad=1.9p pd=10.38u as=0 ps=0 w=10u l=10u pre_layout=0
X2 vss gate vss vctrl sg13_hv_pmos ad=3.4p pd=20.68u as=0 ps=0 w=10u l=10u pre_layout=0
C0 gate vss 2.5e-15
X3 gate vss cap_cmim l=25.8u w=25.8u
.ends bank}

proc devices {netlist} {
    regexp -all -inline -line {^X\S* .*sg13_\S+.*$} $netlist
}

proc parameter {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> value
    return $value
}

test merge-three-fingers {three parallel fingers become one device with ng=3 and the summed width} -body {
    set line [lindex [devices [merge_fingers::merge $three_fingers]] 0]
    list [llength [devices [merge_fingers::merge $three_fingers]]] [parameter $line ng] \
        [format %.3g [parameter $line w]] [format %.3g [parameter $line ad]] [parameter $line l]
} -result {1 3 3e-05 7.2e-12 10u}

test merge-keeps-capacitors {every capacitor and the MIM pass through unchanged} -body {
    set merged [merge_fingers::merge $three_fingers]
    list [regexp -line {^C0 gate vss 2.5e-15$} $merged] [regexp -line {^X3 gate vss cap_cmim l=25.8u w=25.8u$} $merged]
} -result {1 1}

test merge-keeps-mim-tiles {every MIM tile stays a device of its own, whatever its size} -body {
    set netlist {.subckt tiles gate vctrl vss
X0 vss gate vss vctrl sg13_hv_pmos w=10u l=10u
X1 gate vctrl cap_cmim l=72.57u w=73.9u
X2 gate vctrl cap_cmim l=72.57u w=73.9u
X3 gate vctrl cap_cmim l=58.5u w=73.9u
.ends tiles}
    set merged [merge_fingers::merge $netlist]
    list [llength [regexp -all -inline -line {^X\S* gate vctrl cap_cmim .*$} $merged]] \
        [regexp -line {^X3 gate vctrl cap_cmim l=58.5u w=73.9u$} $merged]
} -result {3 1}

test merge-garbled-mim {a MIM line with a size missing, garbled or zero, or one terminal, fails} -body {
    lmap tile {"X1 gate vctrl cap_cmim l=72.57u" "X1 gate vctrl cap_cmim l=72.57u w=" "X1 gate vctrl cap_cmim l=0 w=7u"
               "X1 gate cap_cmim l=1u w=1u"} {
        catch {merge_fingers::merge ".subckt one gate vctrl vss\nX0 vss gate vss vctrl sg13_hv_pmos w=10u l=10u\n$tile\n.ends one"} message
        lindex [regexp -inline {has no w|is not a parameter|not above zero|not a two-terminal} $message] 0
    }
} -result {{has no w} {is not a parameter} {not above zero} {not a two-terminal}}

test merge-different-stay-apart {a finger of another length or gate is not merged} -body {
    set netlist {.subckt pair a b c vss
X0 a b c vss sg13_lv_nmos w=1u l=1u
X1 a b c vss sg13_lv_nmos w=1u l=2u
X2 a c c vss sg13_lv_nmos w=1u l=1u
X3 a b c vss sg13_lv_pmos w=1u l=1u
X4 a b c vss sg13_lv_nmos w=2u l=1u
.ends pair}
    llength [devices [merge_fingers::merge $netlist]]
} -result 5

test merge-swapped-drain {a finger drawn with drain and source exchanged merges, its areas exchanged too} -body {
    set netlist {.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=1p as=2p w=1u l=1u
X1 s g d vss sg13_lv_nmos ad=3p as=5p w=1u l=1u
.ends pair}
    set line [lindex [devices [merge_fingers::merge $netlist]] 0]
    list [parameter $line ng] [format %.3g [parameter $line ad]] [format %.3g [parameter $line as]]
} -result {2 6e-12 5e-12}

test merge-continuation {a device continued on a + line is read whole} -body {
    set netlist ".subckt one d g s vss\nX0 d g s vss sg13_lv_nmos\n+ w=1u l=1u\nX1 d g s vss sg13_lv_nmos w=1u l=1u\n.ends one"
    parameter [lindex [devices [merge_fingers::merge $netlist]] 0] ng
} -result 2

test number-suffixes {scale suffixes are read, meg apart from milli} -body {
    lmap text {10u 4meg 0.15m 2.5e-15} {format %.6g [merge_fingers::number $text]}
} -result {1e-05 4e+06 0.00015 2.5e-15}

test merge-garbled-parameter {a device word that is no parameter fails} -body {
    merge_fingers::merge ".subckt one d g s vss\nX0 d g s vss sg13_lv_nmos w=1u l=\n.ends one"
} -returnCodes error -match glob -result {*is not a parameter*}

test merge-garbled-number {a size that is no number fails} -body {
    merge_fingers::merge ".subckt one d g s vss\nX0 d g s vss sg13_lv_nmos w=wide l=1u\n.ends one"
} -returnCodes error -match glob -result {*is not a number*}

test merge-truncated {a netlist cut before .ends fails} -body {
    merge_fingers::merge [string range $three_fingers 0 end-10]
} -returnCodes error -match glob -result {*.subckt and*}

test merge-no-devices {a netlist with no MOS device fails} -body {
    merge_fingers::merge ".subckt empty a b\nC0 a b 1f\n.ends empty"
} -returnCodes error -match glob -result {*no MOS device*}

test merge-missing-file {the command fails on a netlist that does not exist} -body {
    set missing [file join [temporaryDirectory] no_such_netlist.spice]
    exec [info nameofexecutable] [file join $root scripts merge_fingers.tcl] $missing [file join [temporaryDirectory] merged.spice]
} -returnCodes error -match glob -result {*no_such_netlist.spice*}

test merge-command {the command writes the merged netlist and counts the devices} -body {
    set input [makeFile $three_fingers bank.spice]
    set output [file join [temporaryDirectory] bank_merged.spice]
    set message [exec [info nameofexecutable] [file join $root scripts merge_fingers.tcl] $input $output]
    set channel [open $output]
    set merged [read $channel]
    close $channel
    list $message [llength [devices $merged]]
} -cleanup {
    file delete $output
} -match glob -result {{merge_fingers: 3 MOS fingers merged into 1 devices, 1 MIM kept apart, *} 1}

cleanupTests
