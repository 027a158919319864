* one device 10.5 um long

.subckt long d g s vss
xin d g s vss sg13_lv_nmos w=10u l=10u ng=1
xout d g s vss sg13_lv_nmos w=10u l=10.5u ng=1
.ends long
