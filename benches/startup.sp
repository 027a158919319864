ingamp start-up from a supply ramp, no operating point
.include circuits/ingamp.spice
.param mode_v=0 code=8
.include benches/fixture.spice
vdd vdd 0 pwl(0 0 100u {vdd})
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 vdd 0 ingamp

vcm cm_in 0 pwl(0 0 100u {vdd/2})
rsp cm_in inp 10k
rsn cm_in inn 10k

.control
let mode_index = 0
while mode_index < 2
  if mode_index = 1
    alterparam mode_v=1
    reset
  end
  tran 20u 20m uic
  let ocm = (v(outp)+v(outn))/2
  meas tran m_ocm find ocm at=20m
  meas tran m_vdd find v(vdd) at=20m
  let error_mv = abs(m_ocm - m_vdd/2)*1000
  echo "ocm_error_mv = $&error_mv"
  let mode_index = mode_index + 1
end
.endc
.end
