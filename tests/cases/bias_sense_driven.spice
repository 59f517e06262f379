* sense driven by a source, which no .ic can hold at vdd; pg and tail as a dead start holds them
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
isource vdd iout 5n
rpg pg vss 1meg
rtail tail vss 1meg
vsense sense vss 0
rkick kick vss 1meg
.ends
