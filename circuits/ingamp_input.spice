* ingamp input stage: inverter pairs folded through cascodes onto the outputs

.subckt ingamp_input inp inn outp outn nb pb vcn vcp ncm fpp fpn vdd vss

* NMOS pair, 0.35 uA each
* 8000 um2 keeps the pair's offset near 0.05 mV and its flicker noise low; W/L 5 holds weak
* inversion (gm/I near 30 /V)
xnin1 fpn inp tn vss sg13_lv_nmos w=200u l=40u ng=20
xnin2 fpp inn tn vss sg13_lv_nmos w=200u l=40u ng=20
xntail tn nb vss vss sg13_lv_nmos w=56u l=80u ng=14

* PMOS pair, 0.35 uA each, wells on the common source
* W/L 20 keeps Vsg low enough for 0.1 V across the tail at ss, 1.14 V
xpin1 fnn inp tp tp sg13_lv_pmos w=400u l=20u ng=40
xpin2 fnp inn tp tp sg13_lv_pmos w=400u l=20u ng=40
xptail tp pb vdd vdd sg13_lv_pmos w=168u l=80u ng=28

* PMOS folding sources, 0.45 uA
xpfold1 fpn pb vdd vdd sg13_lv_pmos w=108u l=80u ng=18
xpfold2 fpp pb vdd vdd sg13_lv_pmos w=108u l=80u ng=18

* PMOS cascodes
xpcas1 outn vcp fpn vdd sg13_lv_pmos w=10u l=2u ng=1
xpcas2 outp vcp fpp vdd sg13_lv_pmos w=10u l=2u ng=1

* NMOS folding sinks, 0.15 uA fixed and 0.3 uA from the common-mode loop
xnfold1 fnn nb vss vss sg13_lv_nmos w=12u l=80u ng=3
xnfold2 fnp nb vss vss sg13_lv_nmos w=12u l=80u ng=3
xncm1 fnn ncm vss vss sg13_lv_nmos w=12u l=80u ng=3
xncm2 fnp ncm vss vss sg13_lv_nmos w=12u l=80u ng=3

* NMOS cascodes
xncas1 outn vcn fnn vss sg13_lv_nmos w=10u l=2u ng=1
xncas2 outp vcn fnp vss sg13_lv_nmos w=10u l=2u ng=1

.ends ingamp_input
