ingamp recovery from power-up and from mode changes
.include circuits/ingamp.spice
.param edge=5n

vdd vdd 0 pwl(0 0 100u {vdd})
* the PTAT reference ramps up with the supply
bibias vdd ibias i=200n*(temper+273.15)/300.15*min(1, time/100u)
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp
cloadp outp 0 1p
cloadn outn 0 1p

* EMG from power-up, EOG from 10 ms, EMG again from 50 ms
vmode mode_d 0 pwl(0 0 10m 0 {10m+edge} {vdd} 50m {vdd} {50m+edge} 0)
rmode mode_d mode 1k

* code 8, no offset correction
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

* electrodes 0.1 mV apart at DC (the ports' limit), no signal
vcm cm_in 0 pwl(0 0 100u {vdd/2})
vdifference electrode_dc cm_in dc 0.1m
rsp electrode_dc inp 10k
rsn cm_in inn 10k

.tran 2u 60m 0 2u uic

* gear integration and 2 us steps: with longer steps, or with the trapezoidal rule, the step was
* lost on the bias line during the power-up (5 us stopped at 23 us at slow with the stacked output
* stage)
.option method=gear

.control
run
let ocm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata recovery_wave.txt v(outp,outn) ocm
.endc
.end
