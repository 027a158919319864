* ingamp output stage: common-drain units, their sinks, the vg3 replica and the unit enables

.subckt ingamp_output outp outn vref pb en en_b park park_b vdd vss

* unit sink line, ten unit currents
xpnu_1 nu pb pnu_1 vdd sg13_lv_pmos w=3.75u l=10u ng=5
xpnu_2 pnu_1 pb pnu_2 vdd sg13_lv_pmos w=3.75u l=10u ng=5
xpnu_3 pnu_2 pb vdd vdd sg13_lv_pmos w=3.75u l=10u ng=5
xnnu nu nu vss vss sg13_lv_nmos w=3u l=80u ng=10

* four more unit-line fingers in EOG mode
* With the bias already at 4/7 in EOG mode, this takes the live unit down to 5/7 of that again.
* The unit's gm falls more slowly than its current in moderate inversion, so the EOG gain holds
* only if the unit current drops further than the input stage's.
xnnu_eog nu_eog nu vss vss sg13_lv_nmos w=1.2u l=80u ng=4
xnnu_switch nu_eog park nu vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* vg3 replica, two units with their sources on vref
* two units make vg3 stiffer against the gate charge moved by a mode change
xnrs1 rd nu vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xnrs2 rd nu vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xprd rd rd vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xprm vg3 rd vdd vdd sg13_lv_pmos w=1u l=10u ng=1
xnrf1 vg3 vg3 vref vss sg13_lv_nmos w=0.15u l=150u ng=1
xnrf2 vg3 vg3 vref vss sg13_lv_nmos w=0.15u l=150u ng=1

* unit enables, break-before-make from the mode driver
xpen g3sw en_b vg3 vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xnpk g3sw park vref vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xppk g3sw park_b vref vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xnen nusw en nu vss sg13_lv_nmos w=0.5u l=0.5u ng=1
xnoff nusw park vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1

* outp units
* 0.15 x 150 um runs 4.2 nA in moderate inversion, I/(gm+gmb) near 84 mV
xfp1 vdd vg3 outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp1 outp nu vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp2 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp2 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp3 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp3 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp4 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp4 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp5 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp5 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp6 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp6 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp7 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp7 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfp8 vdd g3sw outp vss sg13_lv_nmos w=0.15u l=150u ng=1
xsp8 outp nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1

* outn units
* 0.15 x 150 um runs 4.2 nA in moderate inversion, I/(gm+gmb) near 84 mV
xfn1 vdd vg3 outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn1 outn nu vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn2 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn2 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn3 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn3 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn4 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn4 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn5 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn5 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn6 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn6 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn7 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn7 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1
xfn8 vdd g3sw outn vss sg13_lv_nmos w=0.15u l=150u ng=1
xsn8 outn nusw vss vss sg13_lv_nmos w=0.3u l=80u ng=1

.ends ingamp_output
