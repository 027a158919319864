* channel fixture: PTAT reference, code and mode pins, output loads
* the deck sets mode_v and code, and places the supply and the channel

.param trim3_v={vdd*(floor(code/8)-2*floor(code/16))}
.param trim2_v={vdd*(floor(code/4)-2*floor(code/8))}
.param trim1_v={vdd*(floor(code/2)-2*floor(code/4))}
.param trim0_v={vdd*(code-2*floor(code/2))}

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

cloadp outp 0 1p
cloadn outn 0 1p
