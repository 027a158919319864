* ingamp varactor bank, one CH and one CL per output side

* varactor size
* Fingers stay at the hv model's 10 um limits on width and length, so the size is set by the finger
* count and the bank has about 1890 gates.
* Magic extracts each finger's channel once more as gate-to-well capacitance (9.5 fF where the
* poly outside the channel gives about 1.2 fF), which adds 8% to every varactor but not to the
* MIMs. The counts are set on the extracted core.
.param varactor_finger_width=10u
.param varactor_length=10u
* 2.1 kHz at code 8 with its MIM, so that the typical part trims to code 5 and the codes 2 to 13
* cover the spread before trim with the MIM's own corner spread added
.param varactor_ch_fingers=79
* 18 Hz at code 8 with its MIM on the EOG node's 33 nS, below the window's middle: with the
* electrodes 0.1 mV apart a part's EOG band edge rises by up to 40% at slow (25.8 Hz for one of
* 20 samples at 867 fingers), while the lowest trimmed part sits 7% below code 8's at fast. The
* MIM stays at its size, which fills the tiles that the bank carries, so the fingers grow by 9%
* for 6% more of the node. The follower bias follows the outputs' common mode, so the EOG band
* edge no longer climbs against the EMG one from tt to ff at 70 C.
.param varactor_cl_fingers=945

* MIM beside each varactor, about 79 um2 per finger for both pairs
* One MIM fraction (about a third of the EMG node at code 8) for CH and CL keeps the EOG band edge
* on the EMG code. More MIM would narrow the code's range below the spread before trim, and the
* kit's deck allows 174800 um2 of MIM in all (MIM.gR).
.param mim_ch_width=79.5u
.param mim_ch_length=79.5u
.param mim_cl_width=261u
.param mim_cl_length=261u

.subckt ingamp_varactor outp outn vctrl vref en en_b park park_b vss

* switches, wells on their own output side
* 9 kOhm at ss, 0.2% of CH at 2 kHz. At 0.5 um the threshold is lower than at minimum length,
* and the gate area is kept small because its tunnelling current loads the output in either state.
xswitch_ch_p gate_ch_p en_b outp outp sg13_lv_pmos w=4u l=0.5u ng=1
xswitch_ch_n gate_ch_n en_b outn outn sg13_lv_pmos w=4u l=0.5u ng=1
xswitch_cl_p gate_cl_p park_b outp outp sg13_lv_pmos w=4u l=0.5u ng=1
xswitch_cl_n gate_cl_n park_b outn outn sg13_lv_pmos w=4u l=0.5u ng=1

* parking switches, on while the varactor is out
* An open varactor gate floats on tunnelling currents, then dumps its charge on the output when
* the mode changes, and leaves the operating point nearly singular. Holding it at vref avoids both.
xpark_ch_p gate_ch_p en vref vref sg13_lv_pmos w=1u l=0.5u ng=1
xpark_ch_n gate_ch_n en vref vref sg13_lv_pmos w=1u l=0.5u ng=1
xpark_cl_p gate_cl_p park vref vref sg13_lv_pmos w=1u l=0.5u ng=1
xpark_cl_n gate_cl_n park vref vref sg13_lv_pmos w=1u l=0.5u ng=1

* varactors, well on vctrl
* Drain and source go to vss, not vctrl. Tied to vctrl they feed holes to the channel, and the top
* codes then invert the surface (C rises again above code 12 at ff).
xvaractor_ch_p vss gate_ch_p vss vctrl sg13_hv_pmos w={varactor_ch_fingers*varactor_finger_width} l={varactor_length} ng={varactor_ch_fingers}
xvaractor_ch_n vss gate_ch_n vss vctrl sg13_hv_pmos w={varactor_ch_fingers*varactor_finger_width} l={varactor_length} ng={varactor_ch_fingers}
xvaractor_cl_p vss gate_cl_p vss vctrl sg13_hv_pmos w={varactor_cl_fingers*varactor_finger_width} l={varactor_length} ng={varactor_cl_fingers}
xvaractor_cl_n vss gate_cl_n vss vctrl sg13_hv_pmos w={varactor_cl_fingers*varactor_finger_width} l={varactor_length} ng={varactor_cl_fingers}

* MIMs, top plate on the switched gate, bottom plate on vctrl
* The Metal5 bottom plate carries the larger parasitic to the bank below. On vctrl it loads the
* DAC's output, which the wells already load, and stays off the output node's fixed part.
xmim_ch_p gate_ch_p vctrl cap_cmim w={mim_ch_width} l={mim_ch_length}
xmim_ch_n gate_ch_n vctrl cap_cmim w={mim_ch_width} l={mim_ch_length}
xmim_cl_p gate_cl_p vctrl cap_cmim w={mim_cl_width} l={mim_cl_length}
xmim_cl_n gate_cl_n vctrl cap_cmim w={mim_cl_width} l={mim_cl_length}

.ends ingamp_varactor
