* ingamp_offset: static offset correction, a two's complement current DAC into the PMOS folding nodes

.subckt ingamp_offset offset4 offset3 offset2 offset1 offset0 fold_p fold_n pb vdd vss

* reference, 5 nA PTAT from five pb fingers in series
xpref1 ref pb stack1 vdd sg13_lv_pmos w=0.75u l=10u ng=1
xpref2 stack1 pb stack2 vdd sg13_lv_pmos w=0.75u l=10u ng=1
xpref3 stack2 pb stack3 vdd sg13_lv_pmos w=0.75u l=10u ng=1
xpref4 stack3 pb stack4 vdd sg13_lv_pmos w=0.75u l=10u ng=1
xpref5 stack4 pb vdd vdd sg13_lv_pmos w=0.75u l=10u ng=1

* diode and cells, 0.25 nA a unit (Iu), thick oxide
* Iu follows pb, so it is 0.143 nA in EOG mode, where the bias runs at 4/7.
* The thick-oxide device sits 0.3 V or more above vss in weak inversion, so the diode is
* saturated like the cells. A thin-oxide diode sat at 40 mV at ff and 70 C and its cells
* ran up to 2.5 times their share.
* Each unit is a 4u x 10u finger over a shared 4u x 10u finger to vss, so the cell array is a
* scaled copy of the two-device diode. Every cell keeps the 40 um2 of its own gate that a 2u x 20u
* unit had, and the shared device sets only the full scale. Separate lower devices would add six
* nodes at a few nA, which slowed every operating point of the channel.
xnref_1 ref ref nref_1 vss sg13_hv_nmos w=84u l=10u ng=21
xnref_2 nref_1 ref vss vss sg13_hv_nmos w=84u l=10u ng=21
xcell0 drain0 ref common vss sg13_hv_nmos w=4u l=10u ng=1
xcell1 drain1 ref common vss sg13_hv_nmos w=8u l=10u ng=2
xcell2 drain2 ref common vss sg13_hv_nmos w=16u l=10u ng=4
xcell3 drain3 ref common vss sg13_hv_nmos w=32u l=10u ng=8
xcell4 drain4 ref common vss sg13_hv_nmos w=64u l=10u ng=16
* one more Iu on fold_n, so that code 0 pulls 16 Iu from each side
xfixed fold_n ref common vss sg13_hv_nmos w=4u l=10u ng=1
xcommon common ref vss vss sg13_hv_nmos w=128u l=10u ng=32

* code drivers
xinvert0n select0_b offset0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert0p select0_b offset0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer0n select0 select0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer0p select0 select0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert1n select1_b offset1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert1p select1_b offset1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer1n select1 select1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer1p select1 select1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert2n select2_b offset2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert2p select2_b offset2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer2n select2 select2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer2p select2 select2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert3n select3_b offset3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert3p select3_b offset3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer3n select3 select3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer3p select3 select3_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert4n select4_b offset4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert4p select4_b offset4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer4n select4 select4_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer4p select4 select4_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* steering, transmission gates, one gate of each pair on
* During start-up the folding nodes sit near 0.3 V for about 0.7 ms, where a PMOS switch alone is
* off; the cell drains then floated and the start-up transient stopped with a timestep too small.
* Minimum-size devices keep their gate tunnelling, which lands on the folding node, under 1% of Iu.
xsteer0p_p drain0 select0_b fold_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer0p_n drain0 select0 fold_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer0n_p drain0 select0 fold_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer0n_n drain0 select0_b fold_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer1p_p drain1 select1_b fold_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer1p_n drain1 select1 fold_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer1n_p drain1 select1 fold_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer1n_n drain1 select1_b fold_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer2p_p drain2 select2_b fold_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer2p_n drain2 select2 fold_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer2n_p drain2 select2 fold_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer2n_n drain2 select2_b fold_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer3p_p drain3 select3_b fold_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer3p_n drain3 select3 fold_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer3n_p drain3 select3 fold_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer3n_n drain3 select3_b fold_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* sign bit, inverted: set means fold_n
xsteer4p_p drain4 select4 fold_p vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer4p_n drain4 select4_b fold_p vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xsteer4n_p drain4 select4_b fold_n vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xsteer4n_n drain4 select4 fold_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* wire loads, estimated
xwire_ref ref vss cparasitic c=20f
xwire_fold_p fold_p vss cparasitic c=15f
xwire_fold_n fold_n vss cparasitic c=15f

.ends ingamp_offset
