gmc_lpf noise: output noise from 1 Hz to 10 kHz, 20 points per decade
* figures: onoise_uvrms

* models and netlist
.include header.spice
.include cells.spice
.include bias.spice
.option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

* sources
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias {ibias}
vin vin 0 dc {vdd/2} ac 1

* DUT
xdut vdd 0 vin vout ibias gmc_lpf

* control
.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
noise v(vout) vin dec 20 1 10k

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
