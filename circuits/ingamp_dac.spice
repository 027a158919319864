* ingamp_dac: 4-bit rhigh string DAC for the varactor bias, and vref at mid-supply

.subckt ingamp_dac trim3 trim2 trim1 trim0 vctrl vref vdd vss

* Segments are 120 kOhm (1.92 MOhm in all), a little under 2 MOhm, because
* rhigh is 1.33 times higher at the slow corner and 0 C, and the mid tap must
* stay under 700 kOhm with four switches in series.
* string, minimum width, four legs
xsegment1 vss tap1 vss rhigh w=0.5u l=8.75u b=3
xsegment2 tap1 tap2 vss rhigh w=0.5u l=8.75u b=3
xsegment3 tap2 tap3 vss rhigh w=0.5u l=8.75u b=3
xsegment4 tap3 tap4 vss rhigh w=0.5u l=8.75u b=3
xsegment5 tap4 tap5 vss rhigh w=0.5u l=8.75u b=3
xsegment6 tap5 tap6 vss rhigh w=0.5u l=8.75u b=3
xsegment7 tap6 tap7 vss rhigh w=0.5u l=8.75u b=3
xsegment8 tap7 vref vss rhigh w=0.5u l=8.75u b=3
xsegment9 vref tap9 vss rhigh w=0.5u l=8.75u b=3
xsegment10 tap9 tap10 vss rhigh w=0.5u l=8.75u b=3
xsegment11 tap10 tap11 vss rhigh w=0.5u l=8.75u b=3
xsegment12 tap11 tap12 vss rhigh w=0.5u l=8.75u b=3
xsegment13 tap12 tap13 vss rhigh w=0.5u l=8.75u b=3
xsegment14 tap13 tap14 vss rhigh w=0.5u l=8.75u b=3
xsegment15 tap14 tap15 vss rhigh w=0.5u l=8.75u b=3
xsegment16 tap15 vdd vss rhigh w=0.5u l=8.75u b=3

* code drivers, near minimum, switch gates only
xinvert0n select0_b trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert0p select0_b trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer0n select0 select0_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer0p select0 select0_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert1n select1_b trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert1p select1_b trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer1n select1 select1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer1p select1 select1_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert2n select2_b trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert2p select2_b trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer2n select2 select2_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer2p select2 select2_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xinvert3n select3_b trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xinvert3p select3_b trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xbuffer3n select3 select3_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xbuffer3p select3 select3_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* Switch NMOS are minimum length because longer ones have a lower threshold
* (halo implant) and, when off with one side on the vss tap, leak tens of nA at
* the fast corner, which moved vctrl and vref by 9 mV. The PMOS carries the
* mid-supply codes at the slow corner, where 0.3 um gives it the lowest
* resistance. It is never off at zero gate drive, since tap 15 sits below vdd.

* trim0 level, taps to pairs
xpair0_low_n vss select0_b pair0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair0_low_p vss select0 pair0 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair0_high_n tap1 select0 pair0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair0_high_p tap1 select0_b pair0 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair1_low_n tap2 select0_b pair1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair1_low_p tap2 select0 pair1 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair1_high_n tap3 select0 pair1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair1_high_p tap3 select0_b pair1 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair2_low_n tap4 select0_b pair2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair2_low_p tap4 select0 pair2 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair2_high_n tap5 select0 pair2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair2_high_p tap5 select0_b pair2 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair3_low_n tap6 select0_b pair3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair3_low_p tap6 select0 pair3 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair3_high_n tap7 select0 pair3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair3_high_p tap7 select0_b pair3 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair4_low_n vref select0_b pair4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair4_low_p vref select0 pair4 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair4_high_n tap9 select0 pair4 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair4_high_p tap9 select0_b pair4 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair5_low_n tap10 select0_b pair5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair5_low_p tap10 select0 pair5 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair5_high_n tap11 select0 pair5 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair5_high_p tap11 select0_b pair5 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair6_low_n tap12 select0_b pair6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair6_low_p tap12 select0 pair6 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair6_high_n tap13 select0 pair6 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair6_high_p tap13 select0_b pair6 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair7_low_n tap14 select0_b pair7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair7_low_p tap14 select0 pair7 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xpair7_high_n tap15 select0 pair7 vss sg13_lv_nmos w=2u l=0.13u ng=1
xpair7_high_p tap15 select0_b pair7 vdd sg13_lv_pmos w=16u l=0.3u ng=2

* trim1 level
xquad0_low_n pair0 select1_b quad0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad0_low_p pair0 select1 quad0 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad0_high_n pair1 select1 quad0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad0_high_p pair1 select1_b quad0 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad1_low_n pair2 select1_b quad1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad1_low_p pair2 select1 quad1 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad1_high_n pair3 select1 quad1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad1_high_p pair3 select1_b quad1 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad2_low_n pair4 select1_b quad2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad2_low_p pair4 select1 quad2 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad2_high_n pair5 select1 quad2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad2_high_p pair5 select1_b quad2 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad3_low_n pair6 select1_b quad3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad3_low_p pair6 select1 quad3 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xquad3_high_n pair7 select1 quad3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xquad3_high_p pair7 select1_b quad3 vdd sg13_lv_pmos w=16u l=0.3u ng=2

* trim2 level
xhalf0_low_n quad0 select2_b half0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xhalf0_low_p quad0 select2 half0 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xhalf0_high_n quad1 select2 half0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xhalf0_high_p quad1 select2_b half0 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xhalf1_low_n quad2 select2_b half1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xhalf1_low_p quad2 select2 half1 vdd sg13_lv_pmos w=16u l=0.3u ng=2
xhalf1_high_n quad3 select2 half1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xhalf1_high_p quad3 select2_b half1 vdd sg13_lv_pmos w=16u l=0.3u ng=2

* trim3 level, onto vctrl
xout_low_n half0 select3_b vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1
xout_low_p half0 select3 vctrl vdd sg13_lv_pmos w=16u l=0.3u ng=2
xout_high_n half1 select3 vctrl vss sg13_lv_nmos w=2u l=0.13u ng=1
xout_high_p half1 select3_b vctrl vdd sg13_lv_pmos w=16u l=0.3u ng=2

* wire loads, estimated
xwire_vctrl vctrl vss cparasitic c=20f
xwire_vref vref vss cparasitic c=15f
xwire_tap1 tap1 vss cparasitic c=5f
xwire_tap2 tap2 vss cparasitic c=5f
xwire_tap3 tap3 vss cparasitic c=5f
xwire_tap4 tap4 vss cparasitic c=5f
xwire_tap5 tap5 vss cparasitic c=5f
xwire_tap6 tap6 vss cparasitic c=5f
xwire_tap7 tap7 vss cparasitic c=5f
xwire_tap9 tap9 vss cparasitic c=5f
xwire_tap10 tap10 vss cparasitic c=5f
xwire_tap11 tap11 vss cparasitic c=5f
xwire_tap12 tap12 vss cparasitic c=5f
xwire_tap13 tap13 vss cparasitic c=5f
xwire_tap14 tap14 vss cparasitic c=5f
xwire_tap15 tap15 vss cparasitic c=5f

.ends ingamp_dac
