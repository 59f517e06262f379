against_ngspice: ptat_bias powered up at $corner, its start-up's floor U2 and a copy of its sense device U1 read after the start
$header
.include $netlist
.param supply=$vdd
.option method=gear gmin=1e-15 reltol=1e-5 abstol=1e-17 vntol=1e-8

* powered up as against_ngspice_ptat.sp does it, at code 6 (trim1 and trim2 high)
vdd vdd 0 pwl(0 0 100u {supply})
vtrim0 trim0 0 0
vtrim1 trim1 0 pwl(0 0 100u {supply})
vtrim2 trim2 0 pwl(0 0 100u {supply})
vtrim3 trim3 0 0
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 L=$load_l W=$load_w nf=1 m=1
xdut vdd 0 iout trim0 trim1 trim2 trim3 ptat_bias

* U1's size outside the block, its gate following the block's pg through an ideal buffer and its
* drain held at half the supply, carries the current that U1 offers while the core runs
epg probe_gate 0 xdut.pg 0 1
xprobe probe_drain probe_gate vdd vdd sky130_fd_pr__pfet_01v8 L=$sense_l W=$sense_w nf=1 m=1
vprobe probe_drain 0 {supply/2}

.control
set num_threads=1
set numdgt=10
save all @m.xdut.xu2.msky130_fd_pr__nfet_05v0_nvt[id]
tran 10u 2m uic
meas tran floor find @m.xdut.xu2.msky130_fd_pr__nfet_05v0_nvt[id] at=2m
meas tran copy find i(vprobe) at=2m
meas tran sense find v(xdut.sense) at=2m
meas tran kick find v(xdut.kick) at=2m
meas tran gate find v(xdut.pg) at=2m
echo "startup $$&floor $$&copy $$&sense $$&kick $$&gate"
quit
.endc
.end
