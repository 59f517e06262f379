* an output current that moves with the supply, by slope of its 1.8 V value per V
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
bout vdd iout i = $current*(1 + $slope*(v(vdd, vss) - 1.8))
.ends
