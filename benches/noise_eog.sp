ingamp EOG input-referred noise, 0.5 to 20 Hz
.include circuits/ingamp.spice
.param mode_v=1 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}
xdut inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd 0 ingamp

* one differential source; the 10 kOhm source resistors are noiseless so the figure is the amplifier's own
vcm cm_in 0 {vdd/2}
vdiff sp sn dc 0 ac 1
vhalf sn cm_in dc 0
rsp sp inp 10k noisy=0
rsn sn inn 10k noisy=0

.control
noise v(outp,outn) vdiff dec 100 0.5 20
setplot noise2
let vn_eog_uvrms = inoise_total*1e6
echo "vn_eog_uvrms = $&vn_eog_uvrms"
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise_eog_density.txt inoise_spectrum
.endc
.end
