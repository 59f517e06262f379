ptat_bias restart_dead: output current after the core stops while the supply stays up
* writes: restart_dead.txt

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam restart_window = {restart_window}
.csparam step_max = {step_max}
.csparam top = {vdd}

* tolerances and gmin as in startup_dead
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

* The core is dead (pfet gate line at vdd, amplifier tail at vss) while the start-up's own
* nets sit where they sit in a running block (sense at vdd, kick at vss), as after a core
* that stopped without a supply event. All four nets are labelled in the layout's top cell.
.ic v(xdut.xblock.pg)={vdd} v(xdut.xblock.tail)=0 v(xdut.xblock.sense)={vdd} v(xdut.xblock.kick)=0

* control
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u $&restart_window 0 $&step_max
let iout_na = 1e9*i(vload)

* the holds are checked as in startup_dead, since a failed operating point drops them
meas tran pg_start find v(xdut.xblock.pg) at=0
meas tran tail_start find v(xdut.xblock.tail) at=0
meas tran sense_start find v(xdut.xblock.sense) at=0
meas tran kick_start find v(xdut.xblock.kick) at=0
if abs(pg_start - top) gt 0.01
  echo "error: the dead restart began with pg at $&pg_start V, not held at vdd by .ic"
end
if abs(tail_start) gt 0.01
  echo "error: the dead restart began with tail at $&tail_start V, not held at vss by .ic"
end
if abs(sense_start - top) gt 0.01
  echo "error: the dead restart began with sense at $&sense_start V, not held at vdd by .ic"
end
if abs(kick_start) gt 0.01
  echo "error: the dead restart began with kick at $&kick_start V, not held at vss by .ic"
end

* output for the launcher's settling time, written as in startup_ramp
shell rm -f restart_dead.txt
wrdata restart_dead.txt iout_na
shell test -f restart_dead.txt || echo "error: ngspice wrote no restart_dead.txt"
.endc
.end
