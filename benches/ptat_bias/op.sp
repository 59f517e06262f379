ptat_bias op: supply and output current at the nominal trim code, read at the end of a power-up ramp
* figures: itotal_na iout_na

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam settled = {settled}

* The start-up latch gives the DC operating point more than one solution, and op lands on a
* wrong one at some corners, so every DC figure is read from a power-up transient. Gear
* integration, because the trapezoidal rule rings on these nA currents over ms. The reltol
* stays at 1e-4, because at 1e-5 the step falls to ps where the ramp ends at 85 C and a run
* takes over a minute, for the same figures to seven digits.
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
tran 10u $&settled uic
meas tran iout find i(vload) at=$&settled
meas tran isupply find i(vdd) at=$&settled
meas tran itrim0 find i(vtrim0) at=$&settled
meas tran itrim1 find i(vtrim1) at=$&settled
meas tran itrim2 find i(vtrim2) at=$&settled
meas tran itrim3 find i(vtrim3) at=$&settled

* the output's current is drawn through vdd, and the trim inputs count as supply
let itotal_na = -1e9*(isupply + itrim0 + itrim1 + itrim2 + itrim3)
let iout_na = 1e9*iout
print itotal_na iout_na
.endc
.end
