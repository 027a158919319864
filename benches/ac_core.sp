ingamp core EMG passband gain at code 8
.include circuits/ingamp_bias.spice
.include circuits/ingamp_dac.spice
.include circuits/ingamp_offset.spice
.include circuits/ingamp_core.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice

vdd vdd 0 {vdd}
xbias ibias mode pb vcn vcp vdd 0 ingamp_bias
xdac trim3 trim2 trim1 trim0 vctrl vref vdd 0 ingamp_dac
xoffset offset4 offset3 offset2 offset1 offset0 fold_p fold_n pb vdd 0 ingamp_offset
xcore inp inn outp outn vctrl vref mode ibias pb vcn vcp fold_p fold_n vdd 0 ingamp_core

* electrodes
vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

.control
op
ac lin 1 100 100
let gain = db(v(outp)-v(outn))
echo "gain_db = $&gain"
.endc
.end
