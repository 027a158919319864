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

set bank_schematic {.subckt bank gate vctrl vss
xvaractor vss gate vss vctrl sg13_hv_pmos w=30u l=10u ng=3
xmim gate vss cap_cmim w=25.8u l=25.8u
.ends bank}

# merged text of an extraction against a schematic text whose top has the extraction's name
proc merged {extracted schematic} {
    regexp -line {^\.subckt\s+(\S+)} $extracted -> top
    merge_fingers::merge $extracted [merge_fingers::instances [merge_fingers::read_schematic $schematic] $top]
}

proc devices {netlist} {
    regexp -all -inline -line {^X\S* .*sg13_\S+.*$} $netlist
}

proc parameter {line key} {
    regexp "(?:^| )$key=(\\S+)" $line -> value
    return $value
}

test merge-three-fingers {three fingers of one instance become one device with ng=3 and the summed width} -body {
    set netlist [merged $three_fingers $bank_schematic]
    set line [lindex [devices $netlist] 0]
    list [llength [devices $netlist]] [parameter $line ng] \
        [format %.3g [parameter $line w]] [format %.3g [parameter $line ad]] [parameter $line l]
} -result {1 3 3e-05 7.2e-12 10u}

test merge-keeps-capacitors {every capacitor and the MIM pass through unchanged} -body {
    set netlist [merged $three_fingers $bank_schematic]
    list [regexp -line {^C0 gate vss 2.5e-15$} $netlist] [regexp -line {^X3 gate vss cap_cmim l=25.8u w=25.8u$} $netlist]
} -result {1 1}

test merge-keeps-mim-tiles {every MIM tile stays a device of its own, whatever its size} -body {
    set netlist {.subckt tiles gate vctrl vss
X0 vss gate vss vctrl sg13_hv_pmos w=10u l=10u
X1 gate vctrl cap_cmim l=72.57u w=73.9u
X2 gate vctrl cap_cmim l=72.57u w=73.9u
X3 gate vctrl cap_cmim l=58.5u w=73.9u
.ends tiles}
    set netlist [merged $netlist ".subckt tiles gate vctrl vss\nxv vss gate vss vctrl sg13_hv_pmos w=10u l=10u\n.ends tiles"]
    list [llength [regexp -all -inline -line {^X\S* gate vctrl cap_cmim .*$} $netlist]] \
        [regexp -line {^X3 gate vctrl cap_cmim l=58.5u w=73.9u$} $netlist]
} -result {3 1}

test merge-garbled-mim {a MIM line with a size missing, garbled or zero, or one terminal, fails} -body {
    lmap tile {"X1 gate vctrl cap_cmim l=72.57u" "X1 gate vctrl cap_cmim l=72.57u w=" "X1 gate vctrl cap_cmim l=0 w=7u"
               "X1 gate cap_cmim l=1u w=1u"} {
        catch {merged ".subckt one gate vctrl vss\nX0 vss gate vss vctrl sg13_hv_pmos w=10u l=10u\n$tile\n.ends one" \
                   ".subckt one gate vctrl vss\nxv vss gate vss vctrl sg13_hv_pmos w=10u l=10u\n.ends one"} message
        lindex [regexp -inline {has no w|is not a parameter|not above zero|not a two-terminal} $message] 0
    }
} -result {{has no w} {is not a parameter} {not above zero} {not a two-terminal}}

test merge-different-stay-apart {a finger of another length, gate, model or width is not merged} -body {
    set netlist {.subckt pair a b c vss
X0 a b c vss sg13_lv_nmos w=1u l=1u
X1 a b c vss sg13_lv_nmos w=1u l=2u
X2 a c c vss sg13_lv_nmos w=1u l=1u
X3 a b c vss sg13_lv_pmos w=1u l=1u
X4 a b c vss sg13_lv_nmos w=2u l=1u
.ends pair}
    set schematic {.subckt pair a b c vss
x0 a b c vss sg13_lv_nmos w=1u l=1u ng=1
x1 a b c vss sg13_lv_nmos w=1u l=2u ng=1
x2 a c c vss sg13_lv_nmos w=1u l=1u ng=1
x3 a b c vss sg13_lv_pmos w=1u l=1u ng=1
x4 a b c vss sg13_lv_nmos w=2u l=1u ng=1
.ends pair}
    llength [devices [merged $netlist $schematic]]
} -result 5

test merge-parallel-instances {two identical instances in parallel stay two devices, each with its own fingers} -body {
    set netlist {.subckt unit out g vdd vss
X0 vdd g out vss sg13_lv_nmos ad=1p as=1p w=0.15u l=10u
X1 out g vdd vss sg13_lv_nmos ad=1p as=1p w=0.15u l=10u
X2 vdd g out vss sg13_lv_nmos ad=1p as=1p w=0.15u l=10u
X3 vdd g out vss sg13_lv_nmos ad=1p as=1p w=0.15u l=10u
.ends unit}
    set schematic {.subckt unit out g vdd vss
xf2 vdd g out vss sg13_lv_nmos w=0.15u l=10u ng=1
xf3 vdd g out vss sg13_lv_nmos w=0.45u l=10u ng=3
.ends unit}
    lmap line [devices [merged $netlist $schematic]] {list [lindex $line 0] [parameter $line ng] [parameter $line w]}
} -result {{X0 1 1.5e-07} {X1 3 4.5e-07}}

test merge-two-halves {an instance drawn in two halves, with another instance between, becomes one device} -body {
    set netlist {.subckt quad inp inn fold_n fold_p tn vss
X0 fold_n inp tn vss sg13_lv_nmos w=10u l=10u
X1 fold_p inn tn vss sg13_lv_nmos w=10u l=10u
X2 tn inp fold_n vss sg13_lv_nmos w=10u l=10u
X3 fold_p inn tn vss sg13_lv_nmos w=10u l=10u
.ends quad}
    set schematic {.subckt quad inp inn fold_n fold_p tn vss
xnin1 fold_n inp tn vss sg13_lv_nmos w=20u l=10u ng=2
xnin2 fold_p inn tn vss sg13_lv_nmos w=20u l=10u ng=2
.ends quad}
    lmap line [devices [merged $netlist $schematic]] {list [lindex $line 0] [parameter $line ng] [parameter $line w]}
} -result {{X0 2 2e-05} {X1 2 2e-05}}

test merge-stack {the elements of a series stack stay devices of their own, inner nets named by instance} -body {
    set netlist {.subckt top out g vdd vss
X0 vdd g xunit_n1 vss sg13_lv_nmos w=0.15u l=10u
X1 xunit_n1 g xunit_n2 vss sg13_lv_nmos w=0.15u l=10u
X2 out g xunit_n2 vss sg13_lv_nmos w=0.15u l=10u
.ends top}
    set schematic {.subckt follower d g s b
xf_1 d g n1 b sg13_lv_nmos w=0.15u l=10u ng=1
xf_2 n1 g n2 b sg13_lv_nmos w=0.15u l=10u ng=1
xf_3 n2 g s b sg13_lv_nmos w=0.15u l=10u ng=1
.ends follower
.subckt top out g vdd vss
xunit vdd g out vss follower
.ends top}
    llength [devices [merged $netlist $schematic]]
} -result 3

set two_stacks {.subckt follower d g s b
xa_1 d g a1 b sg13_lv_nmos w=0.15u l=10u ng=1
xa_2 a1 g a2 b sg13_lv_nmos w=0.15u l=10u ng=1
xa_3 a2 g s b sg13_lv_nmos w=0.15u l=10u ng=1
xb_1 d g b1 b sg13_lv_nmos w=0.15u l=10u ng=1
xb_2 b1 g s b sg13_lv_nmos w=0.15u l=10u ng=1
.ends follower
.subckt top out g vdd vss
xunit vdd g out vss follower
.ends top}

test merge-stack-unnamed {stacks whose inner nets the extraction leaves unnamed keep one device an element} -body {
    set netlist {.subckt top out g vdd vss
X0 vdd g net_1_2 vss sg13_lv_nmos w=0.15u l=10u
X1 net_1_2 g net_3_2 vss sg13_lv_nmos w=0.15u l=10u
X2 out g net_3_2 vss sg13_lv_nmos w=0.15u l=10u
X3 net_7_2 g vdd vss sg13_lv_nmos w=0.15u l=10u
X4 net_7_2 g out vss sg13_lv_nmos w=0.15u l=10u
.ends top}
    lmap line [devices [merged $netlist $two_stacks]] {parameter $line ng}
} -result {1 1 1 1 1}

test merge-stack-sets {two fingers in parallel on unnamed nets, where the schematic has single elements, fail} -body {
    set netlist {.subckt top out g vdd vss
X0 vdd g net_1_2 vss sg13_lv_nmos w=0.15u l=10u
X1 net_1_2 g net_3_2 vss sg13_lv_nmos w=0.15u l=10u
X2 net_1_2 g net_3_2 vss sg13_lv_nmos w=0.15u l=10u
X3 net_7_2 g vdd vss sg13_lv_nmos w=0.15u l=10u
X4 net_3_2 g out vss sg13_lv_nmos w=0.15u l=10u
.ends top}
    merged $netlist $two_stacks
} -returnCodes error -match glob -result {merge_fingers: 2 extracted fingers of sg13_lv_nmos g=g b=vss d,s=?,? 0.150 x 10.000 um, but the schematic's 1 instances (xunit_xa_2) hold 1}

test merge-dummies {shorted dummies, which the schematic does not hold, merge by net and size} -body {
    set netlist {.subckt quad a g vss
X0 a g vss vss sg13_lv_nmos w=10u l=10u
X1 vss vss vss vss sg13_lv_nmos w=10u l=10u
X2 vss vss vss vss sg13_lv_nmos w=10u l=10u
.ends quad}
    lmap line [devices [merged $netlist ".subckt quad a g vss\nxn a g vss vss sg13_lv_nmos w=10u l=10u ng=1\n.ends quad"]] {
        parameter $line ng
    }
} -result {1 2}

test merge-count-short {fingers that do not add up to the schematic's instances fail} -body {
    set netlist ".subckt unit out g vdd vss\nX0 vdd g out vss sg13_lv_nmos w=1u l=1u\nX1 vdd g out vss sg13_lv_nmos w=1u l=1u\nX2 vdd g out vss sg13_lv_nmos w=1u l=1u\n.ends unit"
    merged $netlist ".subckt unit out g vdd vss\nxa vdd g out vss sg13_lv_nmos w=1u l=1u ng=1\nxb vdd g out vss sg13_lv_nmos w=1u l=1u ng=1\n.ends unit"
} -returnCodes error -result {merge_fingers: 3 extracted fingers of sg13_lv_nmos g=g b=vss d,s=out,vdd 1.000 x 1.000 um, but the schematic's 2 instances (xa, xb) hold 2}

test merge-unmatched-finger {an extracted finger that matches no schematic instance fails} -body {
    merged ".subckt one a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u\n.ends one" \
        ".subckt one a g vss\nxn a g vss vss sg13_lv_nmos w=1u l=2u ng=1\n.ends one"
} -returnCodes error -match glob -result {merge_fingers: 1 extracted fingers of sg13_lv_nmos g=g b=vss d,s=a,vss 1.000 x 1.000 um match no schematic instance}

test merge-undrawn-instance {a schematic instance with no extracted finger fails} -body {
    merged ".subckt one a g vss\nX0 a g vss vss sg13_lv_nmos w=1u l=1u\n.ends one" \
        ".subckt one a g vss\nxn a g vss vss sg13_lv_nmos w=1u l=1u ng=1\nxm a a vss vss sg13_lv_nmos w=1u l=1u ng=1\n.ends one"
} -returnCodes error -match glob -result {merge_fingers: the schematic's xm (*) has no finger in the extraction}

test merge-schematic-params {sizes of the schematic are evaluated from its .param lines} -body {
    set schematic ".param count=3\n.param width=10u\n$bank_schematic"
    set schematic [string map {w=30u {w={count*width}} ng=3 ng={count}} $schematic]
    parameter [lindex [devices [merged $three_fingers $schematic]] 0] ng
} -result 3

test merge-schematic-ports {an instance with the wrong count of nets fails} -body {
    set schematic ".subckt sub a b\nxn a b b b sg13_lv_nmos w=1u l=1u ng=1\n.ends sub\n.subckt one a g vss\nx1 a g vss sub\n.ends one"
    merged ".subckt one a g vss\nX0 a g g g sg13_lv_nmos w=1u l=1u\n.ends one" $schematic
} -returnCodes error -result {merge_fingers: schematic one.x1 connects 3 nets to the 2 ports of sub}

test merge-swapped-drain {a finger drawn with drain and source exchanged merges, its areas exchanged too} -body {
    set netlist {.subckt pair d g s vss
X0 d g s vss sg13_lv_nmos ad=1p as=2p w=1u l=1u
X1 s g d vss sg13_lv_nmos ad=3p as=5p w=1u l=1u
.ends pair}
    set line [lindex [devices [merged $netlist ".subckt pair d g s vss\nxn d g s vss sg13_lv_nmos w=2u l=1u ng=2\n.ends pair"]] 0]
    list [parameter $line ng] [format %.3g [parameter $line ad]] [format %.3g [parameter $line as]]
} -result {2 6e-12 5e-12}

test merge-continuation {a device continued on a + line is read whole} -body {
    set netlist ".subckt one d g s vss\nX0 d g s vss sg13_lv_nmos\n+ w=1u l=1u\nX1 d g s vss sg13_lv_nmos w=1u l=1u\n.ends one"
    parameter [lindex [devices [merged $netlist ".subckt one d g s vss\nxn d g s vss sg13_lv_nmos w=2u l=1u ng=2\n.ends one"]] 0] ng
} -result 2

test number-suffixes {scale suffixes are read, meg apart from milli} -body {
    lmap text {10u 4meg 0.15m 2.5e-15} {format %.6g [merge_fingers::number $text]}
} -result {1e-05 4e+06 0.00015 2.5e-15}

test merge-garbled-parameter {a device word that is no parameter fails} -body {
    merge_fingers::merge ".subckt one d g s vss\nX0 d g s vss sg13_lv_nmos w=1u l=\n.ends one" {}
} -returnCodes error -match glob -result {*is not a parameter*}

test merge-garbled-number {a size that is no number fails} -body {
    merge_fingers::merge ".subckt one d g s vss\nX0 d g s vss sg13_lv_nmos w=wide l=1u\n.ends one" {}
} -returnCodes error -match glob -result {*is not a number*}

test merge-truncated {a netlist cut before .ends fails} -body {
    merge_fingers::merge [string range $three_fingers 0 end-10] {}
} -returnCodes error -match glob -result {*.subckt and*}

test merge-no-devices {a netlist with no MOS device fails} -body {
    merge_fingers::merge ".subckt empty a b\nC0 a b 1f\n.ends empty" {}
} -returnCodes error -match glob -result {*no MOS device*}

test merge-missing-file {the command fails on a netlist or a schematic that does not exist} -body {
    set schematic [makeFile $bank_schematic bank_schematic.spice]
    set extracted [makeFile $three_fingers bank.spice]
    set missing [file join [temporaryDirectory] no_such_netlist.spice]
    set output [file join [temporaryDirectory] merged.spice]
    set script [file join $root scripts merge_fingers.tcl]
    list [catch {exec [info nameofexecutable] $script $missing $schematic $output} first] [string match *no_such_netlist.spice* $first] \
        [catch {exec [info nameofexecutable] $script $extracted $missing $output} second] [string match *no_such_netlist.spice* $second]
} -result {1 1 1 1}

test merge-missing-include {a schematic whose .include does not exist fails} -body {
    merge_fingers::read_schematic ".include no_such_block.spice\n$bank_schematic" [temporaryDirectory]
} -returnCodes error -match glob -result {merge_fingers: schematic: the included *no_such_block.spice does not exist}

test merge-command {the command writes the merged netlist and counts the devices} -body {
    file mkdir [file join [temporaryDirectory] blocks]
    makeFile $bank_schematic bank_block.spice [file join [temporaryDirectory] blocks]
    set schematic [makeFile ".include bank_block.spice" bank_top.spice [file join [temporaryDirectory] blocks]]
    set input [makeFile $three_fingers bank.spice]
    set output [file join [temporaryDirectory] bank_merged.spice]
    set message [exec [info nameofexecutable] [file join $root scripts merge_fingers.tcl] $input $schematic $output]
    set channel [open $output]
    set netlist [read $channel]
    close $channel
    list $message [llength [devices $netlist]]
} -cleanup {
    file delete $output
    file delete -force [file join [temporaryDirectory] blocks]
} -match glob -result {{merge_fingers: 3 MOS fingers merged into 1 devices for 1 schematic instances and 0 dummies, 1 MIM kept apart, *} 1}

cleanupTests
