* ingamp mode driver: break-before-make enables for the output units and varactor switches

.subckt ingamp_mode mode en en_b park park_b vdd vss

* input inverter
xpi mode_b mode vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xni mode_b mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* en = nor(mode, park_d)
* each NOR waits for the other side's delayed output, so en and park are never high together
xpe1 pe mode vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpe2 en park_d pe vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xne1 en mode vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xne2 en park_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* park = nor(mode_b, en_d)
xpp1 pp mode_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xpp2 park en_d pp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
xnp1 park mode_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xnp2 park en_d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* complements and delayed copies
xpeb en_b en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xneb en_b en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xped en_d en_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xned en_d en_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xppb park_b park vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnpb park_b park vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xppd park_d park_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xnpd park_d park_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

.ends ingamp_mode
