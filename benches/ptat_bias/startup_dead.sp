ptat_bias startup_dead: output current over a start from the dead state, with the supply at vdd from t = 0
* writes: startup_dead.txt

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam start_stop = {start_stop}
.csparam top = {vdd}

* tolerances, gmin and step as in startup_ramp
.option method=gear gmin=1e-12 reltol=1e-4 abstol=1e-16 vntol=1e-7

* supply and trim inputs, a trim bit of 1 driven from the supply
vdd vdd 0 {vdd}
vtrim0 trim0 0 {vdd*bit0}
vtrim1 trim1 0 {vdd*bit1}
vtrim2 trim2 0 {vdd*bit2}
vtrim3 trim3 0 {vdd*bit3}

* load: the bias diode of gmc_lpf, measured by vload
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W={load_w} L={load_l} nf=1 m=1

* DUT
xdut vdd 0 iout trim0 trim1 trim2 trim3 dut

* dead state: the pfet gate line at vdd and the amplifier's tail line at vss
* Both nets are labelled in the layout's top cell, so they exist in the extraction too.
.ic v(xdut.xblock.pg)={vdd} v(xdut.xblock.tail)=0

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&start_stop
let iout_na = 1e9*i(vload)

* .ic holds the two nets only while ngspice's own operating point converges. When that
* fails and ngspice falls back to its transient operating point, the holds are dropped
* and the run would start from a live state, so the start is checked.
meas tran pg_start find v(xdut.xblock.pg) at=0
meas tran tail_start find v(xdut.xblock.tail) at=0
if abs(pg_start - top) gt 0.01
  echo "error: the dead start began with pg at $&pg_start V, not held at vdd by .ic"
end
if abs(tail_start) gt 0.01
  echo "error: the dead start began with tail at $&tail_start V, not held at vss by .ic"
end

* output for the launcher's settling time, written as in startup_ramp
shell rm -f startup_dead.txt
wrdata startup_dead.txt iout_na
shell test -f startup_dead.txt || echo "error: ngspice wrote no startup_dead.txt"
.endc
.end
