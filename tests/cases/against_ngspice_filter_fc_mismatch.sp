against_ngspice: gmc_lpf -3 dB frequency on $samples mismatch samples at $ibias A of bias, $corner
$header
$options
.include $netlist

vdd vdd 0 $vdd
ibias vdd ibias $ibias
vin vin 0 $middle ac 1
xdut vdd 0 vin vout ibias gmc_lpf

.control
set num_threads=1
set numdgt=6

* As in the offset deck, mismatch is switched on here and each sample reloads after setseed.
alterparam MC_MM_SWITCH=1
setplot new
set store = $$curplot
let samples = $samples
let cutoff = vector(samples)
let k = 0
dowhile k < samples
  let seed = k + 1
  setseed $$&seed
  reset
  ac dec $points 1 100k
  set sample = $$curplot
  let gain_db = db(v(vout))
  meas ac reference_db find gain_db at=10
  let edge_db = reference_db - 3
  meas ac cutoff_hz when gain_db=$$&edge_db fall=1
  setplot $$store
  let cutoff[k] = {$$sample}.cutoff_hz
  destroy $$sample
  let k = k + 1
end
let samples_run = length(cutoff)
let mean_hz = mean(cutoff)
let sigma_hz = sqrt(mean((cutoff - mean_hz) ^ 2) * samples / (samples - 1))
print samples_run mean_hz sigma_hz
quit
.endc
.end
