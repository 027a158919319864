ingamp EMG passband gain
.include circuits/ingamp.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

.control
ac dec 50 1 100k
let gain = db(v(outp)-v(outn))
meas ac m_gain find gain at=100
let edge = m_gain - 3.0103
meas ac m_fc when gain=edge fall=1
echo "gain_db = $&m_gain"
echo "fc_hz = $&m_fc"
set wr_singlescale
set wr_vecnames
wrdata ac_emg_response.txt gain

* electrodes 0.1 mV apart at DC, the ports' limit
alter vinp dc = 0.1m
ac lin 1 100 100
let gain_dc_limit_db = db(v(outp)-v(outn))
echo "gain_dc_limit_db = $&gain_dc_limit_db"
.endc
.end
