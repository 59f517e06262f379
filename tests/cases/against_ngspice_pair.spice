against_ngspice: gmc_ota pair transfer at a $ibias A tail, $corner
$header
$options
.include $netlist

* supplies, the OTA's vss through its own ammeter
vdd vdd 0 $vdd
vss vss 0 0
vsense ota_vss 0 0

* tail bias, a diode of the tail's size
ibias vdd tail $ibias
xbias tail tail vss vss sky130_fd_pr__nfet_01v8 w=$tail_w l=$tail_l

* inputs split around vdd/2, output held at vdd/2
vcm cm 0 $middle
vdiff diff 0 0
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vout out 0 $middle

xota vdd ota_vss inp inn out tail gmc_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* twelve digits, because the slope is taken from 1 mV steps
set numdgt=12
dc vdiff -$span $span $step
wrdata pair.txt i(vout) i(vsense)
quit
.endc
.end
