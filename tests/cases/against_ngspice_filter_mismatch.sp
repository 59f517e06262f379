against_ngspice: gmc_lpf offset on $samples mismatch samples at $ibias A of bias, $corner
$header
$options
.include $netlist

vdd vdd 0 $vdd
ibias vdd ibias $ibias
vin vin 0 $middle
xdut vdd 0 vin vout ibias gmc_lpf

.control
set num_threads=1
set numdgt=6

* The header loads the models with mismatch off, so it is switched on here.
* Each sample reloads the deck after setseed, because agauss is drawn when the deck is parsed.
* Seeds run from 1, since setseed refuses 0.
alterparam MC_MM_SWITCH=1
setplot new
set store = $$curplot
let samples = $samples
let offset = vector(samples)
let k = 0
dowhile k < samples
  let seed = k + 1
  setseed $$&seed
  reset
  op
  set sample = $$curplot
  setplot $$store
  let offset[k] = 1000 * ({$$sample}.v(vout) - {$$sample}.v(vin))
  destroy $$sample
  let k = k + 1
end
let samples_run = length(offset)
let mean_mv = mean(offset)
let sigma_mv = sqrt(mean((offset - mean_mv) ^ 2) * samples / (samples - 1))
print samples_run mean_mv sigma_mv
quit
.endc
.end
