* devices at the ends of the models' ranges, sizes as numbers and expressions

.param fingers=4
.param finger_width=10u
.param half = {finger_width / 2}

.subckt edges d g s vdd vss
xlong d g s vss sg13_lv_nmos w=10u l=10u ng=1
xshort d g s vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
xsum d g s vss sg13_lv_nmos w={fingers*finger_width} l={half + half} ng={fingers}
xsplit d g s vss sg13_lv_nmos
+ w=20u l=0.5u ng=2
xhvn d g s vss sg13_hv_nmos w=0.3u l=0.45u ng=1
xhvp d g s vdd sg13_hv_pmos w=100u l=0.4u ng=10
xcap d s cap_cmim w=10u l=10u
.ends edges
