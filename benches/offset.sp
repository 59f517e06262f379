gmc_lpf offset: output minus input at vin = vdd/2
* figures: vos_mv

* models and netlist
.include header.spice
.include cells.spice
.include bias.spice
.option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

* sources
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias {ibias}
vin vin 0 {vdd/2}

* DUT
xdut vdd 0 vin vout ibias gmc_lpf

* control
.control
set num_threads=1
set numdgt=10
op
let vos_mv = 1000*(v(vout) - v(vin))
print vos_mv
.endc
.end
