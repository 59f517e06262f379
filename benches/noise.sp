gmc_lpf noise: output noise over the block's noise band, 1 Hz to 10 fc, 20 points per decade
* figures: onoise_uvrms

* models, netlist, bias and test points
* dut.spice holds the subcircuit dut (vdd vss vin vout ibias), which places the block of
* the run's sizing, and points.spice the block's test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include bias.spice
.include points.spice
.csparam noise_start = {noise_start}
.csparam noise_stop = {noise_stop}
.option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

* sources
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias {ibias}
vin vin 0 dc {vdd/2} ac 1

* DUT
xdut vdd 0 vin vout ibias dut

* control
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
noise v(vout) vin dec 20 $&noise_start $&noise_stop

* density for the datasheet, in V/sqrt(Hz)
* As in the ac bench, the file is removed first and checked after, because wrdata
* only complains on stderr when it cannot write.
setplot noise1
shell rm -f noise_density.txt
wrdata noise_density.txt onoise_spectrum
shell test -f noise_density.txt || echo "error: ngspice wrote no noise_density.txt"

setplot noise2
let onoise_uvrms = 1e6*onoise_total
print onoise_uvrms
.endc
.end
