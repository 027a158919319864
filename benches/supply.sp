ingamp supply current in each mode
.include circuits/ingamp.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

vcm cm_in 0 {vdd/2}
rsp cm_in inp 10k
rsn cm_in inn 10k

.control
* the current is taken from a transient, so a failed operating point cannot pass as a quiet one
tran 10u 2m
meas tran m_idd avg i(vdd) from=1m to=2m
let idd_ua = -m_idd*1e6
echo "idd_ua = $&idd_ua"

alterparam mode_v=1
reset
tran 10u 2m
meas tran m_idd avg i(vdd) from=1m to=2m
let idd_ua = -m_idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
