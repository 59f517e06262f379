against_ngspice: gmc_ota mirror node impedance at a $tail A tail, $corner
$header
$options
.include $netlist

vdd vdd 0 $vdd
vsense ota_vss 0 0

* inputs and output held at vdd/2, so both gates are ac grounds
vinputs inputs 0 $middle
vout out 0 $middle

* The tail gate is servoed so that the tail carries exactly the given current: the
* source feeds the gate node, a copy of the tail current drains it, and the large
* capacitor holds the gate still in the ac analysis.
itail vdd gate $tail
fservo gate 0 vsense 1
cservo gate 0 1

* ac current into the mirror node, reached by its flattened name
iprobe 0 xota.mirror dc 0 ac 1
xota vdd ota_vss inputs inputs out gate gmc_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let tail_na = 1e9 * i(vsense)
print tail_na
ac dec $points 100 10meg
let impedance_db = db(v(xota.mirror))
wrdata filter_mirror.txt impedance_db
quit
.endc
.end
