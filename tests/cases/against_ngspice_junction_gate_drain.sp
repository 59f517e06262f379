against_ngspice: $model gate-drain capacitance W $w L $l at one gate voltage, $corner
$header
$options

* all potentials from the grounded source, sign-reversed for a pfet; the gate's own source is the ammeter
vg g 0 $vg
vb b 0 $vb
vd d 0 $vd ac 1
xm d g 0 b $model w=$w l=$l ad=$ad as=$ad pd=$pd ps=$pd

.control
set num_threads=1
op
let ids_op = abs(@m.xm.m$model[id])
print ids_op
ac lin 1 $frequency $frequency
let cgd_ac = imag(i(vg)) / (2 * pi * $frequency)
print cgd_ac
quit
.endc
.end
