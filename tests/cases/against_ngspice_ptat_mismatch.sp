against_ngspice: ptat_bias output over $samples mismatch samples, each powered up, $corner
$header
.include $netlist
.param supply=$vdd bit1=$bit1 bit2=$bit2
.option method=gear gmin=1e-15 reltol=1e-4 abstol=1e-16 vntol=1e-7

vdd vdd 0 pwl(0 0 100u {supply})
vtrim0 trim0 0 0
vtrim1 trim1 0 pwl(0 0 100u {supply*bit1})
vtrim2 trim2 0 pwl(0 0 100u {supply*bit2})
vtrim3 trim3 0 0
vload iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 L=$load_l W=$load_w nf=1 m=1
xdut vdd 0 iout trim0 trim1 trim2 trim3 ptat_bias

.control
set num_threads=1
set numdgt=8
* mismatch is switched on here, and each sample reloads after setseed
alterparam MC_MM_SWITCH=1
let k = 0
dowhile k < $samples
  let seed = k + 1
  setseed $$&seed
  reset
  tran 10u 2m uic
  meas tran iout find i(vload) at=2m
  echo "sample $$&seed $$&iout"
  let k = k + 1
end
quit
.endc
.end
