* pg driven by a source, which no .ic can hold at vdd
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
isource vdd iout 5n
vpg pg vss 0
rtail tail vss 1meg
.ends
