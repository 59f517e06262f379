* a known resistor from vdd to vss beside an ideal output current
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
rload vdd vss $resistance
isource vdd iout $current
.ends
