ptat_bias trim: output current at each of the 16 trim codes
* figures: iout_code0_na iout_code1_na iout_code2_na iout_code3_na iout_code4_na iout_code5_na iout_code6_na iout_code7_na iout_code8_na iout_code9_na iout_code10_na iout_code11_na iout_code12_na iout_code13_na iout_code14_na iout_code15_na

* models, netlist and test points
* dut.spice holds the subcircuit dut (vdd vss iout trim0 trim1 trim2 trim3), which places the
* block of the run's sizing, and points.spice the test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include points.spice
.csparam settled = {settled}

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

* Each code sets the four bit parameters and starts the supply again. The loop's
* vectors are made before the first run, in the const plot, so they outlast each run.
let code = 0
let weight = 1
let level = 0
while code lt 16
  let weight = 1
  foreach bit bit0 bit1 bit2 bit3
    let level = floor(code/weight) - 2*floor(code/(2*weight))
    alterparam $bit = $&level
    let weight = 2*weight
  end
  reset
  tran 10u $&settled uic
  meas tran iout find i(vload) at=$&settled

  * a figure name of its own for each code, such as iout_code6_na
  set figure = iout_code$&code
  set figure = {$figure}_na
  let $figure = 1e9*iout
  print $figure
  let code = code + 1
end
.endc
.end
