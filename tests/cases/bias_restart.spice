* an output current of $final times a state that rises toward 1 with time constant $tau while
* the supply is above 1.2 V, from t = 0 until $until, and falls toward 0 otherwise, with the four
* nets that the dead starts hold
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
bstate vss state i = (time > 0 && time < $until && v(vdd) > 1.2) ? 1 : 0
rstate state vss 1
cstate state vss $tau
bout vdd iout i = $final*v(state)
rpg pg vss 1meg
rtail tail vss 1meg
rsense sense vss 1meg
rkick kick vss 1meg
.ends
