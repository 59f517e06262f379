against_ngspice: gmc_lpf output noise from 1 Hz to 10 kHz at $ibias A of bias, $corner
$header
$options
.include $netlist

* ideal sources, which add no noise
vdd vdd 0 $vdd
ibias vdd ibias $ibias
vin vin 0 $middle ac 1
xdut vdd 0 vin vout ibias gmc_lpf

.control
set num_threads=1
set numdgt=12
noise v(vout) vin dec $points 1 10k
setplot noise2
* onoise_total is already in V rms
let onoise_uvrms = 1e6 * onoise_total
print onoise_uvrms
quit
.endc
.end
