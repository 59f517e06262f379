against_ngspice: $model drain junction W $w L $l at $reverse V of reverse bias, $corner
$header
$options

* gate and source grounded, the body through an ammeter whose ac current gives the drain-body capacitance
vd d 0 $vd ac 1
vb b 0 0
xm d 0 0 b $model w=$w l=$l ad=$ad as=$ad pd=$pd ps=$pd

.control
set num_threads=1
ac lin 1 $frequency $frequency
let cdb_ac = imag(i(vb)) / (2 * pi * $frequency)
print cdb_ac
quit
.endc
.end
