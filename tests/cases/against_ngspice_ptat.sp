against_ngspice: ptat_bias powered up at $corner, read after the start, at codes 0, nominal and 15
$header
.include $netlist
.param supply=$vdd bit0=0 bit1=0 bit2=0 bit3=0
.option method=gear gmin=1e-15 reltol=1e-5 abstol=1e-17 vntol=1e-8

* The start-up latch gives the DC solution more than one root, so the block is powered up
* with a 100 us ramp from every node at 0 and read once it has settled.
vdd vdd 0 pwl(0 0 100u {supply})
vtrim0 trim0 0 pwl(0 0 100u {supply*bit0})
vtrim1 trim1 0 pwl(0 0 100u {supply*bit1})
vtrim2 trim2 0 pwl(0 0 100u {supply*bit2})
vtrim3 trim3 0 pwl(0 0 100u {supply*bit3})
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 L=$load_l W=$load_w nf=1 m=1
xdut vdd 0 iout trim0 trim1 trim2 trim3 ptat_bias

.control
set num_threads=1
set numdgt=10
foreach code $codes
  let value = $$code
  let b0 = value - 2 * floor(value / 2)
  let b1 = floor(value / 2) - 2 * floor(value / 4)
  let b2 = floor(value / 4) - 2 * floor(value / 8)
  let b3 = floor(value / 8)
  alterparam bit0 = $$&b0
  alterparam bit1 = $$&b1
  alterparam bit2 = $$&b2
  alterparam bit3 = $$&b3
  reset
  tran 10u 2m uic
  meas tran iout find i(vload) at=2m
  meas tran isupply find i(vdd) at=2m
  meas tran veb find v(xdut.e1) at=2m
  meas tran gate find v(xdut.pg) at=2m
  meas tran common find v(xdut.common) at=2m
  echo "figures $$code $$&iout $$&isupply $$&veb $$&gate $$&common"
end
quit
.endc
.end
