* ingamp bias: PTAT reference mirrored to the core's gate lines

.subckt ingamp_bias ibias mode pb vcn vcp vdd vss

* NMOS reference
* W/L 0.2 puts 200 nA in moderate inversion; ibias is the nb line
* every mirror runs at L = 80 um with 4 um (NMOS) or 6 um (PMOS) fingers, so ratios hold over
* corners; the area keeps the folding devices' share of the input offset small
xnref ibias ibias vss vss sg13_lv_nmos w=16u l=80u ng=4

* PMOS reference, 200 nA
xnpb pb ibias vss vss sg13_lv_nmos w=16u l=80u ng=4
xpref pb pb vdd vdd sg13_lv_pmos w=48u l=80u ng=8

* NMOS cascode gate, 100 nA
* a long thin diode at the cascode current sits 0.2 V above the cascode's Vgs at every corner
xpvcn vcn pb vdd vdd sg13_lv_pmos w=24u l=80u ng=4
xnvcn vcn vcn vss vss sg13_lv_nmos w=0.3u l=20u ng=1

* PMOS cascode gate, 100 nA
xnvcp vcp ibias vss vss sg13_lv_nmos w=8u l=80u ng=2
xpvcp vcp vcp vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1

* EOG scaling
* In EOG mode three more reference fingers join the diode, so every line carries 4/7 of its EMG
* current. Gain and offset correction scale together, and the one live output unit falls with
* G_EOG. The switch sits in the gate, where no current flows, and holds the gate at vss in EMG
* mode; a switch in series with the drain left a floating node that stopped the slow start-up.
xnref_eog ibias gate_eog vss vss sg13_lv_nmos w=12u l=80u ng=3
xswitch_eog_n gate_eog mode_on ibias vss sg13_lv_nmos w=1u l=0.5u ng=1
xswitch_eog_p gate_eog mode_b ibias vdd sg13_lv_pmos w=1u l=0.5u ng=1
xpark_eog gate_eog mode_b vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* mode buffer
xpmode_b mode_b mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnmode_b mode_b mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpmode_on mode_on mode_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnmode_on mode_on mode_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wiring
xcwnb ibias vss cparasitic c=40f
xcwpb pb vss cparasitic c=40f
xcwcn vcn vss cparasitic c=30f
xcwcp vcp vss cparasitic c=30f

.ends ingamp_bias
