* an output current that approaches its final value as 1 - exp(-t / tau), with the four nets
* that the dead starts hold
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
bout vdd iout i = $final*(1 - exp(-time/$tau))
rpg pg vss 1meg
rtail tail vss 1meg
rsense sense vss 1meg
rkick kick vss 1meg
.ends
