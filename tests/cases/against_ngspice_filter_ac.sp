against_ngspice: gmc_lpf operating point and ac response at $ibias A of bias, $corner
$header
$options
.include $netlist

* The bias source has a supply of its own, so that its current and the block's can be told apart.
vdd vdd 0 $vdd
vreference reference 0 $vdd
ibias reference ibias $ibias
vin vin 0 $middle ac 1
xdut vdd 0 vin vout ibias gmc_lpf

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let offset_mv = 1000 * (v(vout) - v(vin))
let block_na = -1e9 * i(vdd)
let bias_na = -1e9 * i(vreference)
print offset_mv block_na bias_na
ac dec $points 1 100k
let gain_db = db(v(vout))
let phase_deg = 180 / pi * cph(v(vout))
wrdata filter_ac.txt gain_db phase_deg
quit
.endc
.end
