* header of the offset session tests, 27 C and 1.2 V
.temp 27
.param vdd=1.2
