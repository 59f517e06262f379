* an output current proportional to absolute temperature, $current at 27 C
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
bout vdd iout i = $current*(temper + 273.15)/300.15
.ends
