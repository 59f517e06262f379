gmc_lpf thd: 20 mVpp at 100 Hz, two periods to settle, then five periods analysed
* figures: thd_db hd2_db hd3_db

* models and netlist
.include header.spice
.include cells.spice
.include bias.spice
.option gmin=1e-15 reltol=1e-6 abstol=1e-18 vntol=1e-9

* sources
vdd vdd 0 {vdd}
vref ref 0 {vdd}
iref ref ibias {ibias}
vin vin 0 sin({vdd/2} 10m 100)

* DUT
xdut vdd 0 vin vout ibias gmc_lpf

* control
.control
set num_threads=1
set numdgt=10
tran 10u 70m 0 10u

* The fourier command takes the last period of its fundamental. At 20 Hz that is
* 20 to 70 ms, the five periods of the 100 Hz tone, which is then harmonic 5, its
* second harmonic 10, and so on up to the tenth at 1 kHz (harmonic 50).
set nfreqs=51
set fourgridsize=5000
fourier 20 v(vout)
let magnitude = fourier11[1]
let tone = magnitude[5]
let hd2 = magnitude[10]/tone
let hd3 = magnitude[15]/tone
let power = 0
let harmonic = 2
repeat 9
  let power = power + (magnitude[5*harmonic]/tone)^2
  let harmonic = harmonic + 1
end
let hd2_db = 20*log10(hd2)
let hd3_db = 20*log10(hd3)
let thd_db = 10*log10(power)
print thd_db hd2_db hd3_db
.endc
.end
