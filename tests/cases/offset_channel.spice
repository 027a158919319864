* resistor stand-in for the channel's output offset against the offset code: the offset bits
* pull the outputs apart with binary weights, and a fixed pull on outp puts the zero at code 5.3
.subckt ingamp inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd vss
rtop vdd mid 1k
rbottom mid vss 1k
rbias ibias vss 1meg
rinp inp mid 1meg
rinn inn mid 1meg
routp outp mid 10k
routn outn mid 10k
r4 offset4 outp 625k
r3 offset3 outn 1.25meg
r2 offset2 outn 2.5meg
r1 offset1 outn 5meg
r0 offset0 outn 10meg
rzero vdd outp 862.07k
.ends
