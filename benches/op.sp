gmc_lpf op: supply current at vin = vdd/2
* figures: itotal_na

* models, netlist, bias and test points
* dut.spice holds the subcircuit dut (vdd vss vin vout ibias), which places the block of
* the run's sizing, and points.spice the block's test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include bias.spice
.include points.spice
.option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

* sources
* The bias reference hangs from its own supply, so that both currents are measured.
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias {ibias}
vin vin 0 {vdd/2}

* DUT
xdut vdd 0 vin vout ibias dut

* control
.control
set num_threads=1
set numdgt=10
op
let itotal_na = -1e9*(i(vdd) + i(vref))
print itotal_na
.endc
.end
