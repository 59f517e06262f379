ptat_bias restart_dip: output current after a running block's supply dips and returns
* writes: restart_dip.txt

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam dip_stop = {dip_return + restart_window}
.csparam step_max = {step_max}

* tolerances and gmin as in startup_ramp
.option method=gear gmin=1e-12 reltol=1e-4 abstol=1e-16 vntol=1e-7

* The supply powers the block up, and once it has settled falls to dip_low, stays there and
* rises back, each over dip_edge; the trim inputs follow it. The supply is back at dip_return.
.param dip_fall = {settled + dip_edge}
.param dip_rise = {dip_fall + dip_hold}
vdd vdd 0 pwl(0 0 {ramp} {vdd} {settled} {vdd} {dip_fall} {dip_low} {dip_rise} {dip_low} {dip_return} {vdd})
vtrim0 trim0 0 pwl(0 0 {ramp} {vdd*bit0} {settled} {vdd*bit0} {dip_fall} {dip_low*bit0} {dip_rise} {dip_low*bit0} {dip_return} {vdd*bit0})
vtrim1 trim1 0 pwl(0 0 {ramp} {vdd*bit1} {settled} {vdd*bit1} {dip_fall} {dip_low*bit1} {dip_rise} {dip_low*bit1} {dip_return} {vdd*bit1})
vtrim2 trim2 0 pwl(0 0 {ramp} {vdd*bit2} {settled} {vdd*bit2} {dip_fall} {dip_low*bit2} {dip_rise} {dip_low*bit2} {dip_return} {vdd*bit2})
vtrim3 trim3 0 pwl(0 0 {ramp} {vdd*bit3} {settled} {vdd*bit3} {dip_fall} {dip_low*bit3} {dip_rise} {dip_low*bit3} {dip_return} {vdd*bit3})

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
tran 1u $&dip_stop 0 $&step_max uic
let iout_na = 1e9*i(vload)

* output for the launcher's settling time, written as in startup_ramp
shell rm -f restart_dip.txt
wrdata restart_dip.txt iout_na
shell test -f restart_dip.txt || echo "error: ngspice wrote no restart_dip.txt"
.endc
.end
