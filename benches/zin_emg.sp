ingamp EMG input impedance: capacitance and DC leakage of each input
.include circuits/ingamp.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

* electrodes through 10 kOhm, with a 0 V sense source on each side (positive into the pin)
vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp sense_p 10k
rsn sn sense_n 10k
vsensep sense_p inp dc 0
vsensen sense_n inn dc 0

.control
* DC leakage of each input
op
let ileak_inp_pa = i(vsensep)*1e12
let ileak_inn_pa = i(vsensen)*1e12
echo "ileak_inp_pa = $&ileak_inp_pa"
echo "ileak_inn_pa = $&ileak_inn_pa"

* differential drive at 100 Hz: capacitance seen across the pins
ac lin 1 100 100
let omega = 2*pi*real(frequency)
let cin_diff_pf = imag(i(vsensep)/(v(inp)-v(inn)))/omega*1e12
echo "cin_diff_pf = $&cin_diff_pf"

* both electrodes in phase: capacitance of each pin to ground
alter @vinn[acphase] = 0
ac lin 1 100 100
let omega = 2*pi*real(frequency)
let cin_cm_inp_pf = imag(i(vsensep)/v(inp))/omega*1e12
let cin_cm_inn_pf = imag(i(vsensen)/v(inn))/omega*1e12
echo "cin_cm_inp_pf = $&cin_cm_inp_pf"
echo "cin_cm_inn_pf = $&cin_cm_inn_pf"
.endc
.end
