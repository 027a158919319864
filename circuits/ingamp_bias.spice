* ingamp bias: PTAT reference mirrored to the core's gate lines

.subckt ingamp_bias ibias mode pb vcn vcp vdd vss

* NMOS reference, 200 nA
* nb line unit finger 0.5u x 10u (50 nA); a finger of another width does not scale in weak
* inversion, so every nb mirror uses this one
xnref ibias ibias vss vss sg13_lv_nmos w=2u l=10u ng=4

* PMOS reference, 200 nA
* pb line unit finger 0.75u x 10u (25 nA), the finger that every pb mirror uses
* The gates on pb were 47000 um2 of thin oxide at L = 80 um, whose tunnelling took 14% of this
* line at ff and 70 C; the short mirrors leave about 5000 um2 and 1.5%. The cascode holds the
* mirror's drain near the diode's, and its fingers are 3% wider than the nb unit to keep the
* PMOS lines at the currents they had before.
xnpb npb ibias vss vss sg13_lv_nmos w=2.06u l=10u ng=4
xnpb_cascode pb vcn npb vss sg13_lv_nmos w=10u l=2u ng=1
xpref pb pb vdd vdd sg13_lv_pmos w=6u l=10u ng=8

* PMOS cascode gate, 100 nA
* a long thin diode at the cascode current sits 0.2 V above the cascode's Vsg at every corner
xnvcp vcp ibias vss vss sg13_lv_nmos w=0.98u l=10u ng=2
xpvcp vcp vcp vdd vdd sg13_lv_pmos w=0.2u l=10u ng=1

* NMOS cascode gate, 100 nA
* Copied from the vcp diode, not from pb, because the pb mirror's cascode sits on vcn and a loop
* through pb would have a second operating point with every line off. The copy is 5% narrower
* than the diode, which keeps this line near its 103 nA at tt.
xpvcn vcn vcp vdd vdd sg13_lv_pmos w=0.19u l=10u ng=1
xnvcn_1 vcn vcn nvcn_1 vss sg13_lv_nmos w=0.15u l=10u ng=1
xnvcn_2 nvcn_1 vcn vss vss sg13_lv_nmos w=0.15u l=10u ng=1

* EOG scaling
* In EOG mode three more reference fingers join the diode, so every line carries 4/7 of its EMG
* current. Gain and offset correction scale together, and the one live output unit falls with
* G_EOG. The switch sits in the gate, where no current flows, and holds the gate at vss in EMG
* mode; a switch in series with the drain left a floating node that stopped the slow start-up.
xnref_eog ibias gate_eog vss vss sg13_lv_nmos w=1.5u l=10u ng=3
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
