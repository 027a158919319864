* ingamp core: the drawn amplifier with its varactor bank

.include circuits/ingamp_input.spice
.include circuits/ingamp_output.spice
.include circuits/ingamp_cmfb.spice
.include circuits/ingamp_varactor.spice
.include circuits/ingamp_mode.spice

.subckt ingamp_core inp inn outp outn vctrl vref mode nb pb vcn vcp fold_p fold_n vdd vss
xinput inp inn outp outn nb pb vcn vcp ncm fold_p fold_n vdd vss ingamp_input
xoutput outp outn vref cm pb en en_b park park_b vdd vss ingamp_output
xcmfb outp outn vref ncm cm nb pb vdd vss ingamp_cmfb
xvaractor outp outn vctrl vref en en_b park park_b vss ingamp_varactor
xmode mode en en_b park park_b vdd vss ingamp_mode
.ends ingamp_core
