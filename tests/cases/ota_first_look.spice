gmc_ota first look: output current against differential input at a $ibias A tail
.lib $models tt
.include $netlist
.temp 27
* Tight absolute limits because every current here is a few nA.
.option abstol=1e-15 reltol=1e-5 gmin=1e-15

* supplies, the OTA's vss through its own ammeter
vdd vdd 0 $vsupply
vss vss 0 0
vsense ota_vss 0 0

* tail bias, a diode of the tail's size
ibias vdd tail $ibias
xbias tail tail vss vss sky130_fd_pr__nfet_01v8 L=$tail_l W=$tail_w nf=1 m=1

* inputs split around vdd/2, output held at vdd/2
vcm cm 0 {$vsupply/2}
vdiff diff 0 dc 0 ac 1
einp inp cm diff 0 0.5
einn inn cm diff 0 -0.5
vout out 0 {$vsupply/2}

xota vdd ota_vss inp inn out tail gmc_ota

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
wrdata op.txt i(vout) i(vsense)

dc vdiff -$span $span $step
wrdata dc.txt i(vout) i(vsense)

ac lin 1 1 1
let gm = real(i(vout))
wrdata ac.txt gm

* mirror pole, the -3 dB point of the mirror node
ac dec 50 10 10meg
let mirror_gain = abs(v(xota.mirror)) / abs(v(xota.mirror)[0])
meas ac mirror_pole when mirror_gain=0.7071 fall=1
echo $$&mirror_pole > pole.txt

quit
.endc
.end
