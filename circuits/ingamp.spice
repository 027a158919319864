* ingamp: one fully differential EMG/EOG channel

.subckt ingamp inp inn outp outn ibias mode trim3 trim2 trim1 trim0 vdd vss
xbias ibias pb vcn vcp vdd vss ingamp_bias
xdac trim3 trim2 trim1 trim0 vctrl vref vdd vss ingamp_dac
xcore inp inn outp outn vctrl vref mode ibias pb vcn vcp fold_p fold_n vdd vss ingamp_core
.ends ingamp
