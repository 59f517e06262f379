* a resistor whose value ngspice cannot read
.subckt ptat_bias vdd vss iout trim0 trim1 trim2 trim3
rload vdd iout ten
.ends
