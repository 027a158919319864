ingamp EOG passband gain, varactor and output conductance
.include circuits/ingamp.spice
.include circuits/ingamp_varactor.spice
.param mode_v=1 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

* differential test current into the outputs, off in the gain run
iinjp 0 outp dc 0 ac 0
iinjn 0 outn dc 0 ac 0

* a second varactor bank, biased like the channel's, for its gate conductance in EOG mode
xvarprobe probe_p probe_n probe_ctrl probe_ref probe_low probe_high probe_high probe_low 0 ingamp_varactor
vprobe_p probe_p 0 dc 0.6 ac 0
vprobe_n probe_n 0 dc 0.6
vprobe_ctrl probe_ctrl 0 dc 0.6
vprobe_ref probe_ref 0 dc 0.6
vprobe_high probe_high 0 {vdd}
vprobe_low probe_low 0 0

.control
op
let out_dc = v(outp)
let ctrl_dc = v(xdut.vctrl)
alter vprobe_p dc = $&out_dc
alter vprobe_n dc = $&out_dc
alter vprobe_ctrl dc = $&ctrl_dc
let ref_dc = v(xdut.vref)
alter vprobe_ref dc = $&ref_dc

ac dec 50 0.01 10k
let gain = db(v(outp)-v(outn))
meas ac m_gain find gain at=1
let edge = m_gain - 3.0103
meas ac m_fc when gain=edge fall=1
echo "gain_db = $&m_gain"
echo "fc_hz = $&m_fc"
set wr_singlescale
set wr_vecnames
wrdata ac_eog_response.txt gain

* electrodes 0.1 mV apart at DC, the ports' limit
alter vinp dc = 0.1m
ac lin 1 1 1
let gain_dc_limit_db = db(v(outp)-v(outn))
echo "gain_dc_limit_db = $&gain_dc_limit_db"
alter vinp dc = 0

* output node conductance per side at 1 Hz, from a differential test current
alter vinp acmag=0
alter vinn acmag=0
alter iinjp acmag=1e-9
alter iinjn acmag=1e-9
alter @iinjn[acphase]=180
alter vprobe_p acmag=1
ac lin 1 1 1
let gout_ns = real(1e-9/v(outp))*1e9
let gvar_ns = real(-i(vprobe_p))*1e9
echo "g_output_ns = $&gout_ns"
echo "g_varactor_ns = $&gvar_ns"
.endc
.end
