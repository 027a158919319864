ingamp core EMG passband gain at code 8
.include circuits/ingamp_bias.spice
.include circuits/ingamp_dac.spice
.include circuits/ingamp_core.spice
.param mode_v=0 code=8
.param trim3_v={vdd*(floor(code/8)-2*floor(code/16))}
.param trim2_v={vdd*(floor(code/4)-2*floor(code/8))}
.param trim1_v={vdd*(floor(code/2)-2*floor(code/4))}
.param trim0_v={vdd*(code-2*floor(code/2))}

vdd vdd 0 {vdd}
xbias ibias pb vcn vcp vdd 0 ingamp_bias
xdac trim3 trim2 trim1 trim0 vctrl vref vdd 0 ingamp_dac
* fold_p and fold_n are left on their own nets for the offset DAC
xcore inp inn outp outn vctrl vref mode ibias pb vcn vcp fold_p fold_n vdd 0 ingamp_core

* PTAT reference
bibias vdd ibias i=200n*(temper+273.15)/300.15

* digital pins through 1 kOhm
vmode mode_d 0 {mode_v*vdd}
rmode mode_d mode 1k
vtrim3 trim3_d 0 {trim3_v}
rtrim3 trim3_d trim3 1k
vtrim2 trim2_d 0 {trim2_v}
rtrim2 trim2_d trim2 1k
vtrim1 trim1_d 0 {trim1_v}
rtrim1 trim1_d trim1 1k
vtrim0 trim0_d 0 {trim0_v}
rtrim0 trim0_d trim0 1k

* electrodes and output loads
vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k
cloadp outp 0 1p
cloadn outn 0 1p

.control
op
ac lin 1 100 100
let gain = db(v(outp)-v(outn))
echo "gain_db = $&gain"
.endc
.end
