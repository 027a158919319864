* resistor stand-in for a channel whose outputs sit at ground
.subckt ingamp inp inn outp outn ibias mode trim3 trim2 trim1 trim0 offset4 offset3 offset2 offset1 offset0 vdd vss
rbias ibias vss 1meg
rinp inp vss 1meg
rinn inn vss 1meg
routp outp vss 10
routn outn vss 10
r4 offset4 outp 625k
r0 offset0 outn 10meg
.ends
