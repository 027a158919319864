* The cells of bench ac_codes
* ingamp_core, extracted by the project
* ingamp_core
.subckt ingamp_core inp inn outp outn vctrl vref mode nb pb vcn vcp fold_p fold_n vdd vss
.ends
