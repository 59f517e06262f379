against_ngspice: gmc_lpf output for a $amplitude V peak sine at $frequency Hz, $ibias A of bias, $corner
$header
$options
.include $netlist

vdd vdd 0 $vdd
ibias vdd ibias $ibias
vin vin 0 sin($middle $amplitude $frequency)
xdut vdd 0 vin vout ibias gmc_lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* Fifteen digits and the dc taken off, because HD3 lies near 1e-5 of a 10 mV output.
set numdgt=15
tran $step $stop $start $step
let vout_ac = v(vout) - $middle
wrdata filter_thd.txt vout_ac
quit
.endc
.end
