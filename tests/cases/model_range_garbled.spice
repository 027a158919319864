* a device with three terminals and one whose length names no .param

.param finger_length=1u

.subckt garbled d g s vss
xthree d g vss sg13_lv_nmos w=1u l=1u ng=1
xunknown d g s vss sg13_lv_nmos w=1u l={finger_lenght} ng=1
xgood d g s vss sg13_lv_nmos w=1u l={finger_length} ng=1
.ends garbled
