* ingamp input stage: inverter pairs folded through cascodes onto the outputs

.subckt ingamp_input inp inn outp outn nb pb vcn vcp ncm fpp fpn vdd vss

* NMOS pair, 0.35 uA each
* 8000 um2 keeps the pair's offset near 0.05 mV and its flicker noise low. One 10 um device of
* that area would run deep in weak inversion and raise the gain by 0.6 dB, so each side is a
* stack of six at W/L 2.25, which holds the EMG gain of the 80 um design at tt and slow.
xnin1_1 fpn inp nin1_1 vss sg13_lv_nmos w=135u l=10u ng=15
xnin1_2 nin1_1 inp nin1_2 vss sg13_lv_nmos w=135u l=10u ng=15
xnin1_3 nin1_2 inp nin1_3 vss sg13_lv_nmos w=135u l=10u ng=15
xnin1_4 nin1_3 inp nin1_4 vss sg13_lv_nmos w=135u l=10u ng=15
xnin1_5 nin1_4 inp nin1_5 vss sg13_lv_nmos w=135u l=10u ng=15
xnin1_6 nin1_5 inp tn vss sg13_lv_nmos w=135u l=10u ng=15
xnin2_1 fpp inn nin2_1 vss sg13_lv_nmos w=135u l=10u ng=15
xnin2_2 nin2_1 inn nin2_2 vss sg13_lv_nmos w=135u l=10u ng=15
xnin2_3 nin2_2 inn nin2_3 vss sg13_lv_nmos w=135u l=10u ng=15
xnin2_4 nin2_3 inn nin2_4 vss sg13_lv_nmos w=135u l=10u ng=15
xnin2_5 nin2_4 inn nin2_5 vss sg13_lv_nmos w=135u l=10u ng=15
xnin2_6 nin2_5 inn tn vss sg13_lv_nmos w=135u l=10u ng=15
xntail tn nb vss vss sg13_lv_nmos w=7u l=10u ng=14

* PMOS pair, 0.35 uA each, wells on the common source
* W/L 20 keeps Vsg low enough for 0.1 V across the tail at ss, 1.14 V
xpin1_1 fnn inp pin1_1 tp sg13_lv_pmos w=400u l=10u ng=40
xpin1_2 pin1_1 inp tp tp sg13_lv_pmos w=400u l=10u ng=40
xpin2_1 fnp inn pin2_1 tp sg13_lv_pmos w=400u l=10u ng=40
xpin2_2 pin2_1 inn tp tp sg13_lv_pmos w=400u l=10u ng=40
xptail tp pb vdd vdd sg13_lv_pmos w=21u l=10u ng=28

* PMOS folding sources, 0.45 uA
* Stacks of four at W/L 1.35 keep their share of the input offset near 0.03 mV with a
* quarter of the gate area that the pb line had to supply before.
xpfold1_1 fpn pb pfold1_1 vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold1_2 pfold1_1 pb pfold1_2 vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold1_3 pfold1_2 pb pfold1_3 vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold1_4 pfold1_3 pb vdd vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold2_1 fpp pb pfold2_1 vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold2_2 pfold2_1 pb pfold2_2 vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold2_3 pfold2_2 pb pfold2_3 vdd sg13_lv_pmos w=54u l=10u ng=72
xpfold2_4 pfold2_3 pb vdd vdd sg13_lv_pmos w=54u l=10u ng=72

* PMOS cascodes
xpcas1 outn vcp fpn vdd sg13_lv_pmos w=10u l=2u ng=1
xpcas2 outp vcp fpp vdd sg13_lv_pmos w=10u l=2u ng=1

* NMOS folding sinks, 0.15 uA fixed and 0.3 uA from the common-mode loop
* Their mismatch sets most of the input offset, so they keep the 960 um2 of the 80 um design
* as stacks of eight 10 um devices. A stack reads about 4% below a short device of the same
* W/L, which the fixed sinks' 25th finger makes up.
xnfold1_1 fnn nb nfold1_1 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_2 nfold1_1 nb nfold1_2 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_3 nfold1_2 nb nfold1_3 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_4 nfold1_3 nb nfold1_4 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_5 nfold1_4 nb nfold1_5 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_6 nfold1_5 nb nfold1_6 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_7 nfold1_6 nb nfold1_7 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold1_8 nfold1_7 nb vss vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_1 fnp nb nfold2_1 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_2 nfold2_1 nb nfold2_2 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_3 nfold2_2 nb nfold2_3 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_4 nfold2_3 nb nfold2_4 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_5 nfold2_4 nb nfold2_5 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_6 nfold2_5 nb nfold2_6 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_7 nfold2_6 nb nfold2_7 vss sg13_lv_nmos w=12.5u l=10u ng=25
xnfold2_8 nfold2_7 nb vss vss sg13_lv_nmos w=12.5u l=10u ng=25
xncm1_1 fnn ncm ncm1_1 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_2 ncm1_1 ncm ncm1_2 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_3 ncm1_2 ncm ncm1_3 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_4 ncm1_3 ncm ncm1_4 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_5 ncm1_4 ncm ncm1_5 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_6 ncm1_5 ncm ncm1_6 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_7 ncm1_6 ncm ncm1_7 vss sg13_lv_nmos w=12u l=10u ng=24
xncm1_8 ncm1_7 ncm vss vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_1 fnp ncm ncm2_1 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_2 ncm2_1 ncm ncm2_2 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_3 ncm2_2 ncm ncm2_3 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_4 ncm2_3 ncm ncm2_4 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_5 ncm2_4 ncm ncm2_5 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_6 ncm2_5 ncm ncm2_6 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_7 ncm2_6 ncm ncm2_7 vss sg13_lv_nmos w=12u l=10u ng=24
xncm2_8 ncm2_7 ncm vss vss sg13_lv_nmos w=12u l=10u ng=24

* folding node capacitors, 1 pF each
* At power-up these nodes rise to about 1 V until the common-mode loop has caught the outputs,
* then drop by 0.5 V within a microsecond; without the capacitors the start-up transient lost
* its 2 us step there (timestep too small at ibias).
xcfold1 fnn vss cap_cmim w=25.8u l=25.8u
xcfold2 fnp vss cap_cmim w=25.8u l=25.8u

* NMOS cascodes
xncas1 outn vcn fnn vss sg13_lv_nmos w=10u l=2u ng=1
xncas2 outp vcn fnp vss sg13_lv_nmos w=10u l=2u ng=1

.ends ingamp_input
