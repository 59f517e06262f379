gmc_lpf ac: gain from vin to vout, fc/1000 to 100 fc of the block, 50 points per decade
* figures: fc_hz q fc_error_pct

* models, netlist, bias and test points
* dut.spice holds the subcircuit dut (vdd vss vin vout ibias), which places the block of
* the run's sizing, and points.spice the block's test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include bias.spice
.include points.spice
.csparam fc_pred = {fc_pred}
.csparam ac_start = {ac_start}
.csparam ac_stop = {ac_stop}
.csparam gain_reference = {gain_reference}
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
ac dec 50 $&ac_start $&ac_stop
let gain_db = vdb(vout)
let phase_deg = 180/pi*cph(v(vout))

* curve for the datasheet
* wrdata only complains on stderr when it cannot write, so the old file is removed
* first and the new one checked, to avoid a stale curve beside fresh figures.
shell rm -f ac_gain.txt
wrdata ac_gain.txt gain_db phase_deg
shell test -f ac_gain.txt || echo "error: ngspice wrote no ac_gain.txt"

* fc: the first fall through 3 dB below the gain at the reference, fc/100
meas ac gain_reference_db find gain_db at=$&gain_reference
let edge_db = gain_reference_db - 3
meas ac f_3db when gain_db=$&edge_db fall=1

* Q: the gain where the phase first falls through -90 degrees, over the gain at the reference
meas ac f_90 when phase_deg=-90 fall=1
meas ac gain_90_db find gain_db at=f_90

let fc_hz = f_3db
let q = 10^((gain_90_db - gain_reference_db)/20)
let fc_error_pct = 100*abs(fc_hz/fc_pred - 1)
print fc_hz q fc_error_pct
.endc
.end
