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
* a plain string with the DAC's tap names, which the trim decks' first guess sets
xdac vref vdd vss stand_in_string
.ends

.subckt stand_in_string vref vdd vss
r1 vss tap1 100k
r2 tap1 tap2 100k
r3 tap2 tap3 100k
r4 tap3 tap4 100k
r5 tap4 tap5 100k
r6 tap5 tap6 100k
r7 tap6 tap7 100k
r8 tap7 vref 100k
r9 vref tap9 100k
r10 tap9 tap10 100k
r11 tap10 tap11 100k
r12 tap11 tap12 100k
r13 tap12 tap13 100k
r14 tap13 tap14 100k
r15 tap14 tap15 100k
r16 tap15 vdd 100k
.ends
