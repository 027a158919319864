* ingamp: one fully differential EMG/EOG channel

.subckt ingamp inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd vss
xbias ibias mode pb vcn vcp vdd vss ingamp_bias
xdac trim3 trim2 trim1 trim0 vctrl vref vdd vss ingamp_dac
xoffset offset4 offset3 offset2 offset1 offset0 fold_p fold_n pb vdd vss ingamp_offset
xcore inp inn outp outn vctrl vref mode ibias pb vcn vcp fold_p fold_n vdd vss ingamp_core

* varactor well junction, estimated
* Neither the MOS models nor the extraction include the bank's n-well to substrate junction, so
* its capacitance is a load here: 0.2 fF/um2 over a well 1.1 times the 0.102 mm2 of gate on
* each side. Its leakage, about 1 nA at ff, is not modelled.
xwell_varactor vctrl vss cparasitic c=45p
.ends ingamp
