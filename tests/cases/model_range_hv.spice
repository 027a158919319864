* thick-oxide devices on both sides of their bounds

.subckt hv d g s vdd vss
xn_short d g s vss sg13_hv_nmos w=1u l=0.4u ng=1
xn_edge d g s vss sg13_hv_nmos w=1u l=0.45u ng=1
xp_edge d g s vdd sg13_hv_pmos w=1u l=0.4u ng=1
xp_short d g s vdd sg13_hv_pmos w=1u l=0.35u ng=1
xp_narrow d g s vdd sg13_hv_pmos w=0.5u l=1u ng=2
xn_narrow d g s vss sg13_hv_nmos w=0.3u l=1u ng=1
.ends hv
