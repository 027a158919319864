* ingamp output stage: common-drain units, their sinks, the follower bias loop and the unit enables

.subckt ingamp_output outp outn vref cm pb en en_b park park_b vdd vss

* unit line
* The line and the sinks are thick-oxide devices, whose diode sits 0.4 to 0.6 V up at every
* corner. Thin devices at L = 10 um would leave the diode under 0.12 V at ff and 70 C.
* pb's own 0.75 x 10 um finger, five in parallel and three in series for 1.7 reference fingers
xpnu_1 nu pb pnu_1 vdd sg13_lv_pmos w=3.75u l=10u ng=5
xpnu_2 pnu_1 pb pnu_2 vdd sg13_lv_pmos w=3.75u l=10u ng=5
xpnu_3 pnu_2 pb vdd vdd sg13_lv_pmos w=3.75u l=10u ng=5
xnnu nu nu vss vss sg13_hv_nmos w=30u l=10u ng=10

* three more unit-line fingers in EOG mode
* 10/13 rather than 10/14, because the live unit no longer carries the leakage of the units that
* are switched off.
xnnu_eog nu_eog nu vss vss sg13_hv_nmos w=9u l=10u ng=3
* The unit-line switches hold 0.3 to 0.55 V across them while off. Minimum length leaks about a
* tenth of what 0.5 um does at ff and 70 C, where 0.5 um lost 9% of the line to them.
xnnu_switch nu_eog park nu vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* PMOS reference, two units
xnrs rd nu vss vss sg13_hv_nmos w=6u l=10u ng=2
xprd rd rd vdd vdd sg13_lv_pmos w=2u l=10u ng=2

* follower replica, two units
xnrf_1 vdd vg3 rf1 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_2 rf1 vg3 rf2 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_3 rf2 vg3 rf3 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_4 rf3 vg3 rf4 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_5 rf4 vg3 rf5 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_6 rf5 vg3 rf6 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_7 rf6 vg3 rf7 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_8 rf7 vg3 rf8 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_9 rf8 vg3 rf9 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_10 rf9 vg3 rf10 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_11 rf10 vg3 rf11 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_12 rf11 vg3 rf12 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_13 rf12 vg3 rf13 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_14 rf13 vg3 rf14 vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrf_15 rf14 vg3 rf vss sg13_lv_nmos w=0.3u l=10u ng=2
xnrr rf nu vss vss sg13_hv_nmos w=6u l=10u ng=2

* common-mode sense capacitors, beside the loop's own 1 pF
* At twice the signal frequency the sense pseudo-resistors move cm away from the outputs' common
* mode, which then ripples and modulates every follower. Twice the capacitance cuts that
* ripple and the EMG THD.
xcsp cm outp cap_cmim w=26u l=26u
xcsn cm outn cap_cmim w=26u l=26u

* replica amplifier
* Half of the reference is vref, so the followers still see half of the common-mode loop's
* error. Referred to cm alone, the outputs' common mode keeps almost no DC conductance of its
* own, and about one operating point in a hundred failed gmin and source stepping at tt.
xnra1 ma cm ta vss sg13_hv_nmos w=20u l=2u ng=2
xnra1b ma vref ta vss sg13_hv_nmos w=20u l=2u ng=2
xnra2 va rf ta vss sg13_hv_nmos w=40u l=2u ng=4
xpra1 ma ma vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xpra2 va ma vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xnrt ta nu vss vss sg13_hv_nmos w=3u l=10u ng=1
* a third to vdd and two thirds to vss, so that a supply ramp leaves va near its working level
* To vss alone, va started low and held vg3 down for 0.7 ms at slow; to vdd alone, vg3 rose to
* the supply and the outputs overshot to 0.72 V. Both power-ups lost their step at ibias.
xcrp va vdd cap_cmim w=21u l=21u
xcrn va vss cap_cmim w=29.8u l=29.8u

* vg3 driver
* The follower gates on vg3 draw up to 4 nA of tunnelling current at ff and 70 C. The source
* follower supplies it, where a diode replica loses it from its own current.
xpcs vg3 rd vdd vdd sg13_lv_pmos w=4u l=10u ng=4
xpbuf vss va vg3 vg3 sg13_lv_pmos w=1u l=1u ng=1

* unit enables, break-before-make from the mode driver
xpen g3sw en_b vg3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xnpk g3sw park vref vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xppk g3sw park_b vref vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xnen nusw en nu vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnoff nusw park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* live units, on in both modes
* 0.15 x 150 um keeps I/(gm+gmb) near 80 mV at the unit current
xfp_1 vdd vg3 fp1 vss sg13_lv_nmos w=0.15u l=10u
xfn_1 vdd vg3 fn1 vss sg13_lv_nmos w=0.15u l=10u
xfp_2 fp1 vg3 fp2 vss sg13_lv_nmos w=0.15u l=10u
xfn_2 fn1 vg3 fn2 vss sg13_lv_nmos w=0.15u l=10u
xfp_3 fp2 vg3 fp3 vss sg13_lv_nmos w=0.15u l=10u
xfn_3 fn2 vg3 fn3 vss sg13_lv_nmos w=0.15u l=10u
xfp_4 fp3 vg3 fp4 vss sg13_lv_nmos w=0.15u l=10u
xfn_4 fn3 vg3 fn4 vss sg13_lv_nmos w=0.15u l=10u
xfp_5 fp4 vg3 fp5 vss sg13_lv_nmos w=0.15u l=10u
xfn_5 fn4 vg3 fn5 vss sg13_lv_nmos w=0.15u l=10u
xfp_6 fp5 vg3 fp6 vss sg13_lv_nmos w=0.15u l=10u
xfn_6 fn5 vg3 fn6 vss sg13_lv_nmos w=0.15u l=10u
xfp_7 fp6 vg3 fp7 vss sg13_lv_nmos w=0.15u l=10u
xfn_7 fn6 vg3 fn7 vss sg13_lv_nmos w=0.15u l=10u
xfp_8 fp7 vg3 fp8 vss sg13_lv_nmos w=0.15u l=10u
xfn_8 fn7 vg3 fn8 vss sg13_lv_nmos w=0.15u l=10u
xfp_9 fp8 vg3 fp9 vss sg13_lv_nmos w=0.15u l=10u
xfn_9 fn8 vg3 fn9 vss sg13_lv_nmos w=0.15u l=10u
xfp_10 fp9 vg3 fp10 vss sg13_lv_nmos w=0.15u l=10u
xfn_10 fn9 vg3 fn10 vss sg13_lv_nmos w=0.15u l=10u
xfp_11 fp10 vg3 fp11 vss sg13_lv_nmos w=0.15u l=10u
xfn_11 fn10 vg3 fn11 vss sg13_lv_nmos w=0.15u l=10u
xfp_12 fp11 vg3 fp12 vss sg13_lv_nmos w=0.15u l=10u
xfn_12 fn11 vg3 fn12 vss sg13_lv_nmos w=0.15u l=10u
xfp_13 fp12 vg3 fp13 vss sg13_lv_nmos w=0.15u l=10u
xfn_13 fn12 vg3 fn13 vss sg13_lv_nmos w=0.15u l=10u
xfp_14 fp13 vg3 fp14 vss sg13_lv_nmos w=0.15u l=10u
xfn_14 fn13 vg3 fn14 vss sg13_lv_nmos w=0.15u l=10u
xfp_15 fp14 vg3 outp vss sg13_lv_nmos w=0.15u l=10u
xfn_15 fn14 vg3 outn vss sg13_lv_nmos w=0.15u l=10u
xsp outp nu vss vss sg13_hv_nmos w=3u l=10u ng=1
xsn outn nu vss vss sg13_hv_nmos w=3u l=10u ng=1

* joined units, seven units each, EMG mode only
xfjp_1 vdd g3sw fjp1 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_1 vdd g3sw fjn1 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_2 fjp1 g3sw fjp2 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_2 fjn1 g3sw fjn2 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_3 fjp2 g3sw fjp3 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_3 fjn2 g3sw fjn3 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_4 fjp3 g3sw fjp4 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_4 fjn3 g3sw fjn4 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_5 fjp4 g3sw fjp5 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_5 fjn4 g3sw fjn5 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_6 fjp5 g3sw fjp6 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_6 fjn5 g3sw fjn6 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_7 fjp6 g3sw fjp7 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_7 fjn6 g3sw fjn7 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_8 fjp7 g3sw fjp8 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_8 fjn7 g3sw fjn8 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_9 fjp8 g3sw fjp9 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_9 fjn8 g3sw fjn9 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_10 fjp9 g3sw fjp10 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_10 fjn9 g3sw fjn10 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_11 fjp10 g3sw fjp11 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_11 fjn10 g3sw fjn11 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_12 fjp11 g3sw fjp12 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_12 fjn11 g3sw fjn12 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_13 fjp12 g3sw fjp13 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_13 fjn12 g3sw fjn13 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_14 fjp13 g3sw fjp14 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_14 fjn13 g3sw fjn14 vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjp_15 fjp14 g3sw subp vss sg13_lv_nmos w=1.05u l=10u ng=7
xfjn_15 fjn14 g3sw subn vss sg13_lv_nmos w=1.05u l=10u ng=7
xsjp subp nusw vss vss sg13_hv_nmos w=21u l=10u ng=7
xsjn subn nusw vss vss sg13_hv_nmos w=21u l=10u ng=7

* series switches, open in EOG mode, and sub-node park
* A switch has 11 kOhm at ss against the joined unit's 3 MOhm. In EOG mode the sub-node sits on
* vref, so the open switch sees no more than the outputs' swing across it.
xswp subp en outp vss sg13_lv_nmos w=1u l=0.5u ng=1
xswn subn en outn vss sg13_lv_nmos w=1u l=0.5u ng=1
xpkp subp park vref vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xpkn subn park vref vss sg13_lv_nmos w=0.3u l=0.5u ng=1

.ends ingamp_output
