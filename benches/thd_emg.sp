ingamp EMG distortion, 1 mV peak at 101.318359375 Hz
.include circuits/ingamp.spice
.param mode_v=0 code=8 offset=0
.param f0=101.318359375
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

vcm cm_in 0 {vdd/2}
vinp sp electrode_dc sin(0 0.5m {f0})
vinn sn cm_in sin(0 0.5m {f0} 0 0 180)
* electrode DC difference: 0, or the ports' limit of 0.1 mV where a row sets electrode_dc_v
.param electrode_dc_v=0
vdifference electrode_dc cm_in dc {electrode_dc_v}
rsp sp inp 10k
rsn sn inn 10k

* five periods to settle, 20 us maximum step (248 points a period); fourier takes the last period
.tran 20u {6/f0} 0 20u

.control
set nfreqs=10
set fourgridsize=4096
run
let thd_out = v(outp,outn)
let thd_in = v(inp,inn)
fourier 101.318359375 thd_out thd_in
.endc
.end
