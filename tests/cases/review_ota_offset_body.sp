* gmc_ota follower with an open-loop copy, and 40 mismatch samples; included by review_ota_offset_*.sp
* Device sizes as design/gmc_ota.toml, bias diode the size of the tail
.subckt gmc_ota vdd vss inp inn out tail
XM1 mirror inp common vss sky130_fd_pr__nfet_01v8 w=8 l=8
XM2 out inn common vss sky130_fd_pr__nfet_01v8 w=8 l=8
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XM4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4
XM5 common tail vss vss sky130_fd_pr__nfet_01v8 w=4 l=8
.ends

Vdd vdd 0 {supply}
Vin inp 0 {supply / 2}
Ibias vdd tail 2n
Xbias tail tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8

* follower
Xfollower vdd 0 inp out out tail gmc_ota

* open-loop copy at the follower's operating point, for the gain
Vstep inp_open inp dc 0 ac 1
Einn inn_open 0 out 0 1
Xopen vdd 0 inp_open inn_open out_open tail gmc_ota

.control
set num_threads=1
set numdgt=4

* systematic part
op
let offset_mv = 1000 * (v(out) - v(inp))
let vsg_mirror = v(vdd) - v(xfollower.mirror)
let imbalance_mv = 1000 * (v(vdd) / 2 - vsg_mirror)
let vsb_pair = v(xfollower.common)
print offset_mv vsg_mirror imbalance_mv vsb_pair
ac lin 1 0.1 0.1
let gain = mag(v(out_open))
let predicted_mv = op1.imbalance_mv / gain
print gain predicted_mv

* 40 mismatch samples with fixed seeds
* Each sample reloads the deck after setseed, because agauss is drawn when the deck is parsed.
* Seeds run from 1, since setseed refuses 0.
alterparam MC_MM_SWITCH=1
setplot new
set store = $curplot
let samples = 40
let offset = vector(samples)
let k = 0
dowhile k < samples
  let seed = k + 1
  setseed $&seed
  reset
  op
  set sample = $curplot
  setplot $store
  let offset[k] = 1000 * ({$sample}.v(out) - {$sample}.v(inp))
  destroy $sample
  let k = k + 1
end
let mean_mv = mean(offset)
let sigma_mv = stddev(offset)
let worst_mv = abs(mean_mv) + 3 * sigma_mv
print mean_mv sigma_mv worst_mv
print minimum(offset) maximum(offset)
.endc
