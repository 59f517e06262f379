ptat_bias line: output current at 1.62, 1.8 and 1.98 V, and its change over the supply range in % of the 1.8 V output
* figures: iout_low_na iout_nominal_na iout_high_na line_pct

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam settled = {settled}
.csparam supply_low = {supply_low}
.csparam supply_nominal = {supply_nominal}
.csparam supply_high = {supply_high}

* DC figures come from a power-up transient, with the integration and tolerances of the op bench.
.option method=gear gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-7

* supply and trim inputs, a trim bit of 1 driven from the supply
* The supply is a parameter of its own, so that alterparam can set it for each run.
.param supply={supply_nominal}
vdd vdd 0 pwl(0 0 {ramp} {supply})
vtrim0 trim0 0 pwl(0 0 {ramp} {supply*bit0})
vtrim1 trim1 0 pwl(0 0 {ramp} {supply*bit1})
vtrim2 trim2 0 pwl(0 0 {ramp} {supply*bit2})
vtrim3 trim3 0 pwl(0 0 {ramp} {supply*bit3})

* load: the bias diode of gmc_lpf, measured by vload
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W={load_w} L={load_l} nf=1 m=1

* DUT
xdut vdd 0 iout trim0 trim1 trim2 trim3 dut

* control
.control
set num_threads=1
set numdgt=10

* The figures are made in the const plot before the first run, so that each run's plot
* can set them and the last one print them.
let iout_low_na = 0
let iout_nominal_na = 0
let iout_high_na = 0

alterparam supply = $&supply_low
reset
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
let iout_low_na = 1e9*iout

alterparam supply = $&supply_nominal
reset
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
let iout_nominal_na = 1e9*iout

alterparam supply = $&supply_high
reset
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
let iout_high_na = 1e9*iout

setplot const
let line_pct = 100*abs(iout_high_na - iout_low_na)/iout_nominal_na
print iout_low_na iout_nominal_na iout_high_na line_pct
.endc
.end
