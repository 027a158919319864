* ingamp common-mode loop: pseudo-resistor sense and single-stage CMFB amplifier

.subckt ingamp_cmfb outp outn vref ncm cm nb pb vdd vss

* pseudo-resistor gate replica, 3.75 nA
* The replica runs 360 times the pseudo-resistors' W/L at their length, so they stay above
* 1 GOhm at every corner. Its current source is a stack of six minimum-width fingers from nb,
* which carries the 3.7 nA of the former 0.3u x 80u device.
xnrep_1 vpr nb nrep_1 vss sg13_lv_nmos w=0.15u l=10u ng=1
xnrep_2 nrep_1 nb nrep_2 vss sg13_lv_nmos w=0.15u l=10u ng=1
xnrep_3 nrep_2 nb nrep_3 vss sg13_lv_nmos w=0.15u l=10u ng=1
xnrep_4 nrep_3 nb nrep_4 vss sg13_lv_nmos w=0.15u l=10u ng=1
xnrep_5 nrep_4 nb nrep_5 vss sg13_lv_nmos w=0.15u l=10u ng=1
xnrep_6 nrep_5 nb vss vss sg13_lv_nmos w=0.15u l=10u ng=1
xprep vpr vpr vref vref sg13_lv_pmos w=54u l=10u ng=6

* pseudo-resistors, a series pair per side
* Each pair was two 15 um devices. As four 7.5 um devices a side they added four nodes of a few
* GOhm, and 2 of 150 mismatch samples lost their operating point at tt. The 10 um pair with
* its replica gives within 15% of the former resistance.
xprp1 mp vpr outp mp sg13_lv_pmos w=0.15u l=10u ng=1
xprp2 cm vpr mp mp sg13_lv_pmos w=0.15u l=10u ng=1
xprn1 mn vpr outn mn sg13_lv_pmos w=0.15u l=10u ng=1
xprn2 cm vpr mn mn sg13_lv_pmos w=0.15u l=10u ng=1

* bypass capacitors, 1 pF each
* 1 pF holds the start-up residue under 10 mV without waiting for the pseudo-resistors
xcbp outp cm cap_cmim w=25.8u l=25.8u
xcbn outn cm cap_cmim w=25.8u l=25.8u

* amplifier, 0.4 uA tail
xptail ta pb vdd vdd sg13_lv_pmos w=12u l=10u ng=16
xpa1 da cm ta ta sg13_lv_pmos w=10u l=2u ng=1
xpa2 ncm vref ta ta sg13_lv_pmos w=10u l=2u ng=1
xnda da da vss vss sg13_lv_nmos w=1u l=10u ng=2
* ncm diode at the W/L of one controlled folding sink (current gain 1)
* A fixed 0.1 uA from pb joins the pair's 0.2 uA in the diode. The ncm pole, loaded by the
* large sink gates, moves 1.5 times higher and the loop gain 3.5 dB lower, which keeps 60
* degrees or more at the top trim codes, where the varactors are smallest.
xndb ncm ncm vss vss sg13_lv_nmos w=1.5u l=10u ng=3
xpfixed ncm pb vdd vdd sg13_lv_pmos w=3u l=10u ng=4

.ends ingamp_cmfb
