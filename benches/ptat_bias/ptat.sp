ptat_bias ptat: output current at -40, 27 and 85 C in one run, and its ratio of 85 C over -40 C
* figures: iout_cold_na iout_room_na iout_hot_na ratio

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam settled = {settled}
.csparam temp_cold = {temp_cold}
.csparam temp_room = {temp_room}
.csparam temp_hot = {temp_hot}

* DC figures come from a power-up transient, with the integration and tolerances of the op bench.
.option method=gear gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-7

* supply and trim inputs, a trim bit of 1 driven from the supply
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*bit0})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*bit1})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*bit2})
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*bit3})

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
let iout_cold_na = 0
let iout_room_na = 0
let iout_hot_na = 0

* The corner's temperature from the header is replaced for each run.
option temp=$&temp_cold
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
let iout_cold_na = 1e9*iout

option temp=$&temp_room
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
let iout_room_na = 1e9*iout

option temp=$&temp_hot
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
let iout_hot_na = 1e9*iout

setplot const
let ratio = iout_hot_na/iout_cold_na
print iout_cold_na iout_room_na iout_hot_na ratio
.endc
.end
