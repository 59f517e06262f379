against_ngspice: $model mirror node, W $w L $l at $current A, $corner
$header
$options

vdd vdd 0 $vdd

* diode and copy, sources and bodies at vdd; no diffusion geometry, so no junction loads the node
xdiode node node vdd vdd $model w=$w l=$l
xcopy copy node vdd vdd $model w=$w l=$l

* the diode's current drawn from the node with the ac probe on top, the copy's drain held at vdd/2
ibias node 0 dc $current ac 1
vcopy copy 0 $middle

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let ids_op = abs(@m.xdiode.m$model[id])
let gm_op = @m.xdiode.m$model[gm]
let gds_op = @m.xdiode.m$model[gds]
print ids_op gm_op gds_op
ac dec $points 10 100meg
let impedance_db = db(v(node))
wrdata mirror_node.txt impedance_db
quit
.endc
.end
