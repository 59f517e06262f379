* an ideal output current for each trim code, from a table over the code that the trim inputs give
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
bcode code vss v = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3))/{vdd}
rcode code vss 1meg
bout vdd iout i = pwl(v(code), $table)
.ends
