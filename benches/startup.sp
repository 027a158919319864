ingamp start-up from a supply ramp, no operating point
.include circuits/ingamp.spice
.param mode_v=0

vdd vdd 0 pwl(0 0 100u {vdd})
* the PTAT reference ramps up with the supply
bibias vdd ibias i=200n*(temper+273.15)/300.15*min(1, time/100u)
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp
cloadp outp 0 1p
cloadn outn 0 1p

* mode from its pin, code 8, through 1 kOhm
vmode mode_d 0 pwl(0 0 100u {mode_v*vdd})
rmode mode_d mode 1k
vtrim3 trim3_d 0 pwl(0 0 100u {vdd})
rtrim3 trim3_d trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
roffset4 0 offset4 1k
roffset3 0 offset3 1k
roffset2 0 offset2 1k
roffset1 0 offset1 1k
roffset0 0 offset0 1k

vcm cm_in 0 pwl(0 0 100u {vdd/2})
rsp cm_in inp 10k
rsn cm_in inn 10k

* gear integration: the trapezoidal rule lost its step on the bias line during the power-up
.option method=gear

.control
let mode_index = 0
while mode_index < 2
  if mode_index = 1
    alterparam mode_v=1
    reset
  end
  * With a 5 us maximum step the slow corner's schematic run stopped in EMG mode at 0.7 ms
  * (timestep too small at ibias); 2 us gets through.
  tran 2u 20m 0 2u uic
  let ocm = (v(outp)+v(outn))/2
  meas tran m_ocm find ocm at=20m
  meas tran m_vdd find v(vdd) at=20m
  let error_mv = abs(m_ocm - m_vdd/2)*1000
  echo "ocm_error_mv = $&error_mv"
  let mode_index = mode_index + 1
end
.endc
.end
