ingamp EMG supply rejection at 50 Hz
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
ac lin 1 50 50
let adiff = mag(v(outp)-v(outn))
set adiff_value = "$&adiff"

alter vinp acmag=0
alter vinn acmag=0
alter vdd acmag=1
ac lin 1 50 50
* the floor keeps a perfectly balanced result finite
let asupply = mag(v(outp)-v(outn)) + 1e-15
let psrr = 20*log10($adiff_value/asupply)
echo "psrr_db = $&psrr"
.endc
.end
