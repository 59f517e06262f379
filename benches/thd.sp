gmc_lpf thd: the block's THD test point, two periods to settle, then five periods analysed, and the amplitude of 1 % THD
* figures: thd_db hd2_db hd3_db thd_limit_mvpk

* models, netlist, bias and test points
* dut.spice holds the subcircuit dut (vdd vss vin vout ibias), which places the block of
* the run's sizing, and points.spice the block's test points as .params, both from benches/run.
.include header.spice
.include cells.spice
.include dut.spice
.include bias.spice
.include points.spice
.csparam thd_fundamental = {thd_fundamental}
.csparam thd_step_us = {thd_step_us}
.csparam thd_stop = {thd_stop}
.option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

* sources
* The tone's amplitude is a parameter, so that alterparam can change it between runs.
.param amplitude={thd_amplitude}
.csparam test_amplitude = {amplitude}
.csparam top = {vdd/2}
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias {ibias}
vin vin 0 sin({vdd/2} {amplitude} {thd_tone})

* DUT
xdut vdd 0 vin vout ibias dut

* control
.control
set num_threads=1
set numdgt=10
set nfreqs=51
set fourgridsize=5000

* Bisection state. Vectors made before the first analysis live in the const plot, so
* they outlast the plot of each run. One first made after it would be lost at the next run.
let limit = 0.01
let halvings = 12
let runs = halvings + 2
let run = 0
let bracketed = 1
let low = test_amplitude
let high = top
let tried = test_amplitude
let fourier_calls = 0
let thd_db = 0
let hd2_db = 0
let hd3_db = 0

* Run 0 is the test tone, which is also the bottom of the bracket. Run 1 is the top at
* vdd/2, where vin already spans the whole supply, so no larger tone can reach the block.
* Each later run halves the bracket in log amplitude. Twelve halvings leave even the widest
* bracket (10 mV to 990 mV at 1.98 V) 0.11 % wide, and the figure is its middle.
while run lt runs
  if run gt 0
    if run eq 1
      let tried = top
    else
      let tried = sqrt(low*high)
    end
    alterparam amplitude = $&tried
    reset
  end
  * The step is written in us with the suffix u, because ngspice reads 10u one bit away
  * from 1e-05, and the figures follow the step down to that bit.
  tran {$&thd_step_us}u $&thd_stop 0 {$&thd_step_us}u

  * The fourier command takes the last period of its fundamental, a fifth of the tone.
  * That period is the five periods of the tone after two of settling (20 to 70 ms for
  * the 100 Hz tone of a 1 kHz block), so the tone is harmonic 5, its second harmonic 10,
  * and so on up to its tenth (harmonic 50). Each call names its vector fourierN1 after
  * its count N, hence the name built from a counter.
  fourier $&thd_fundamental v(vout)
  let fourier_calls = fourier_calls + 1
  set spectrum = fourier$&fourier_calls
  let magnitude = {$spectrum}1[1]
  let tone = magnitude[5]
  let power = 0
  let harmonic = 2
  repeat 9
    let power = power + (magnitude[5*harmonic]/tone)^2
    let harmonic = harmonic + 1
  end
  let thd = sqrt(power)

  * test tone and bracket checks
  if run eq 0
    let thd_db = 10*log10(power)
    let hd2_db = 20*log10(magnitude[10]/tone)
    let hd3_db = 20*log10(magnitude[15]/tone)
    if thd ge limit
      let test_mv = 1000*tried
      echo "error: thd reaches 1 % at the test amplitude of $&test_mv mV peak, the bottom of the bracket"
      let bracketed = 0
      break
    end
  end
  if run eq 1
    if thd lt limit
      let top_mv = 1000*top
      echo "error: thd stays under 1 % up to $&top_mv mV peak (vdd/2), the top of the bracket"
      let bracketed = 0
      break
    end
  end

  * halving
  if run gt 1
    if thd lt limit
      let low = tried
    else
      let high = tried
    end
  end
  let run = run + 1
end

* The figures are printed from the const plot, because print names a vector of another
* plot with its plot's name in front, which the launcher would not read.
if bracketed
  setplot const
  let thd_limit_mvpk = 1000*sqrt(low*high)
  print thd_db hd2_db hd3_db thd_limit_mvpk
end
.endc
.end
