ingamp whole channel from power-up: code and mode at the pins, EMG gain, mode-change recovery
.include circuits/ingamp.spice
.param f0=101.318359375
.param edge=5n

vdd vdd 0 pwl(0 0 100u {vdd})
* the PTAT reference ramps up with the supply
bibias vdd ibias i=200n*(temper+273.15)/300.15*min(1, time/100u)
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp
cloadp outp 0 1p
cloadn outn 0 1p

* code 8 loaded at 1 ms; EMG, then EOG from 30 ms, EMG again from 40 ms
vtrim3 trim3_d 0 pwl(0 0 1m 0 {1m+edge} {vdd})
vtrim2 trim2_d 0 0
vtrim1 trim1_d 0 0
vtrim0 trim0_d 0 0
vmode mode_d 0 pwl(0 0 30m 0 {30m+edge} {vdd} 40m {vdd} {40m+edge} 0)
rtrim3 trim3_d trim3 1k
rtrim2 trim2_d trim2 1k
rtrim1 trim1_d trim1 1k
rtrim0 trim0_d trim0 1k
* no offset correction
roffset4 0 offset4 1k
roffset3 0 offset3 1k
roffset2 0 offset2 1k
roffset1 0 offset1 1k
roffset0 0 offset0 1k
rmode mode_d mode 1k

* 0.1 mV peak keeps the EOG interval linear
vcm cm_in 0 pwl(0 0 100u {vdd/2})
vinp sp cm_in sin(0 50u {f0})
vinn sn cm_in sin(0 50u {f0} 0 0 180)
rsp sp inp 10k
rsn sn inn 10k

.tran 10u 50m 0 10u uic

* gear integration: the trapezoidal rule lost its step on the bias line during the power-up
.option method=gear

.control
run
let ocm = (v(outp)+v(outn))/2
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt v(outp,outn) v(inp,inn) ocm
.endc
.end
