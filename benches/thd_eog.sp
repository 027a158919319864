ingamp EOG distortion at the stated input range, 0.1 mV peak at 5 Hz
.include circuits/ingamp.spice
.param mode_v=1 code=8 offset=0
.param f0=5
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

* 0.1 mV peak differential, then 0.2 mV in the second run
vcm cm_in 0 {vdd/2}
vinp sp cm_in sin(0 0.05m {f0})
vinn sn cm_in sin(0 0.05m {f0} 0 0 180)
rsp sp inp 10k
rsn sn inn 10k

* four periods to settle (the 20 Hz band edge settles in one); fourier takes the last
.tran 500u {5/f0} 0 500u

.control
set nfreqs=10
set fourgridsize=4096
run
let thd_eog_out = v(outp,outn)
let thd_eog_in = v(inp,inn)
fourier 5 thd_eog_out thd_eog_in

alter vinp sin = [ 0 0.1m 5 ]
alter vinn sin = [ 0 0.1m 5 0 0 180 ]
run
let thd_eog_high_out = v(outp,outn)
let thd_eog_high_in = v(inp,inn)
fourier 5 thd_eog_high_out thd_eog_high_in
.endc
.end
