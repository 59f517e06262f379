ptat_bias startup_ramp: output current over a start from a supply ramped from 0 with every node at 0
* writes: startup_ramp.txt

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam start_stop = {start_stop}

* tolerances as in the op bench, and a step of 1 us as the resolution of the settling time.
* gmin stays at ngspice's default 1e-12 in both starts: at 1e-15 the dead start's held
* operating point does not converge at ff on the extraction, and ngspice then drops the holds.
.option method=gear gmin=1e-12 reltol=1e-4 abstol=1e-16 vntol=1e-7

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
set wr_singlescale
set wr_vecnames
tran 1u $&start_stop uic
let iout_na = 1e9*i(vload)

* output for the launcher's settling time
* wrdata only complains on stderr when it cannot write, so the old file is removed
* first and the new one checked, to avoid a stale curve.
shell rm -f startup_ramp.txt
wrdata startup_ramp.txt iout_na
shell test -f startup_ramp.txt || echo "error: ngspice wrote no startup_ramp.txt"
.endc
.end
