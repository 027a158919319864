* one device with fingers 10.5 um wide, its width an expression

.param fingers=2
.param finger_width=10.5u

.subckt wide d g s vdd
xin d g s vdd sg13_lv_pmos w=20u l=1u ng=2
xout d g s vdd sg13_lv_pmos w={fingers*finger_width} l=1u ng={fingers}
.ends wide
