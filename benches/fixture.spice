* channel fixture: PTAT reference, code and mode pins, output loads
* the deck sets mode_v, code and offset, and places the supply and the channel

.param trim3_v={vdd*(floor(code/8)-2*floor(code/16))}
.param trim2_v={vdd*(floor(code/4)-2*floor(code/8))}
.param trim1_v={vdd*(floor(code/2)-2*floor(code/4))}
.param trim0_v={vdd*(code-2*floor(code/2))}

* offset code -16 to 15, two's complement on the pins
.param offset_u={offset < 0 ? offset+32 : offset}
.param offset4_v={vdd*(floor(offset_u/16)-2*floor(offset_u/32))}
.param offset3_v={vdd*(floor(offset_u/8)-2*floor(offset_u/16))}
.param offset2_v={vdd*(floor(offset_u/4)-2*floor(offset_u/8))}
.param offset1_v={vdd*(floor(offset_u/2)-2*floor(offset_u/4))}
.param offset0_v={vdd*(offset_u-2*floor(offset_u/2))}

* PTAT reference
bibias vdd ibias i=200n*(temper+273.15)/300.15

* digital pins through 1 kOhm
vmode mode_d 0 {mode_v*vdd}
rmode mode_d mode 1k
vtrim3 trim3_d 0 {trim3_v}
rtrim3 trim3_d trim3 1k
vtrim2 trim2_d 0 {trim2_v}
rtrim2 trim2_d trim2 1k
vtrim1 trim1_d 0 {trim1_v}
rtrim1 trim1_d trim1 1k
vtrim0 trim0_d 0 {trim0_v}
rtrim0 trim0_d trim0 1k
voffset4 offset4_d 0 {offset4_v}
roffset4 offset4_d offset4 1k
voffset3 offset3_d 0 {offset3_v}
roffset3 offset3_d offset3 1k
voffset2 offset2_d 0 {offset2_v}
roffset2 offset2_d offset2 1k
voffset1 offset1_d 0 {offset1_v}
roffset1 offset1_d offset1 1k
voffset0 offset0_d 0 {offset0_v}
roffset0 offset0_d offset0 1k

* first guess of the operating point
* Without it the homotopy failed for some mismatch samples and fell back to a transient
* operating point with both outputs at ground.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2}

cloadp outp 0 1p
cloadn outn 0 1p
