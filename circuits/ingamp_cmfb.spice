* ingamp common-mode loop: pseudo-resistor sense and single-stage CMFB amplifier

.subckt ingamp_cmfb outp outn vref ncm cm nb pb vdd vss

* pseudo-resistor gate replica
* the replica runs 300 times the pseudo-resistors' W/L, so they stay above 3 GOhm at every corner
xnrep vpr nb vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xprep vpr vpr vref vref sg13_lv_pmos w=45u l=15u ng=3

* pseudo-resistors, two in series per side
xprp1 mp vpr outp mp sg13_lv_pmos w=0.15u l=15u ng=1
xprp2 cm vpr mp mp sg13_lv_pmos w=0.15u l=15u ng=1
xprn1 mn vpr outn mn sg13_lv_pmos w=0.15u l=15u ng=1
xprn2 cm vpr mn mn sg13_lv_pmos w=0.15u l=15u ng=1

* bypass capacitors, 1 pF each
* 1 pF holds the start-up residue under 10 mV without waiting for the pseudo-resistors
xcbp outp cm cap_cmim w=25.8u l=25.8u
xcbn outn cm cap_cmim w=25.8u l=25.8u

* amplifier, 0.4 uA tail
xptail ta pb vdd vdd sg13_lv_pmos w=96u l=80u ng=16
xpa1 da cm ta ta sg13_lv_pmos w=10u l=2u ng=1
xpa2 ncm vref ta ta sg13_lv_pmos w=10u l=2u ng=1
xnda da da vss vss sg13_lv_nmos w=8u l=80u ng=2
* ncm diode at two thirds of the controlled folding sinks (current gain 1.5)
* The diode carries 0.2 uA so that the pole at ncm, loaded by the large sink gates, stays
* well above the loop's crossover.
xndb ncm ncm vss vss sg13_lv_nmos w=8u l=80u ng=2

.ends ingamp_cmfb
