ingamp EMG supply rejection at 50 Hz
.include circuits/ingamp.spice
.param mode_v=0 code=8 offset=0
.include benches/fixture.spice
vdd vdd 0 {vdd}

* pin buffers on the channel's own supply
* A logic-high pin rides vdd on a chip, so the pins come from two kit inverters on vdd and not
* straight from the fixture's sources, which would hold them still against the supply's AC.
.subckt pin_buffer in out vdd vss
xpi mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xni mid in vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xpo out mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xno out mid vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends pin_buffer

xbmode mode mode_chip vdd 0 pin_buffer
xbtrim3 trim3 trim3_chip vdd 0 pin_buffer
xbtrim2 trim2 trim2_chip vdd 0 pin_buffer
xbtrim1 trim1 trim1_chip vdd 0 pin_buffer
xbtrim0 trim0 trim0_chip vdd 0 pin_buffer
xboffset4 offset4 offset4_chip vdd 0 pin_buffer
xboffset3 offset3 offset3_chip vdd 0 pin_buffer
xboffset2 offset2 offset2_chip vdd 0 pin_buffer
xboffset1 offset1 offset1_chip vdd 0 pin_buffer
xboffset0 offset0 offset0_chip vdd 0 pin_buffer

xdut inp inn outp outn ibias mode_chip trim3_chip trim2_chip trim1_chip trim0_chip
+ offset4_chip offset3_chip offset2_chip offset1_chip offset0_chip vdd 0 ingamp

vcm cm_in 0 {vdd/2}
vinp sp cm_in dc 0 ac 0.5
vinn sn cm_in dc 0 ac 0.5 180
rsp sp inp 10k
rsn sn inn 10k

.control
* the AC analysis keeps its own operating point as the plot before it, so none is solved twice
option keepopinfo
ac lin 1 50 50
let adiff = mag(v(outp)-v(outn))
set adiff_value = "$&adiff"

* the buffered pins must sit at their rails, or the code is not the one asked for
setplot previous
let trim3_error = abs(v(trim3_chip) - v(vdd))
let trim0_error = abs(v(trim0_chip))
let mode_error = abs(v(mode_chip))
if trim3_error > 0.01 or trim0_error > 0.01 or mode_error > 0.01
  echo "psrr: buffered pins off their rails"
  quit 1
end

alter vinp acmag=0
alter vinn acmag=0
alter vdd acmag=1
ac lin 1 50 50
* the floor keeps a perfectly balanced result finite
let asupply = mag(v(outp)-v(outn)) + 1e-15
let psrr = 20*log10($adiff_value/asupply)
echo "psrr_db = $&psrr"
let pin_ripple = mag(v(trim3_chip))
echo "pin_high_ripple = $&pin_ripple"
.endc
.end
