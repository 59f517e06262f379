against_ngspice: $model W $w L $l at one gate voltage, $corner
$header
$options

* all potentials from the grounded source, sign-reversed for a pfet
vg g 0 $vg
vb b 0 $vb
vd d 0 $vd
xm d g 0 b $model w=$w l=$l

.control
set num_threads=1
op
let ids_op = abs(@m.xm.m$model[id])
let gm_op = @m.xm.m$model[gm]
let gds_op = @m.xm.m$model[gds]
print ids_op gm_op gds_op
quit
.endc
.end
