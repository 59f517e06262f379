* Diode and two tails at three sizes, 40 mismatch samples each; included by review_bias_mismatch*.sp
* ideal reference, copied to each set
Iref 0 sense 2n
Vsense sense ref_a 0
Fref_b 0 ref_b Vsense 1
Fref_c 0 ref_c Vsense 1
Vdrain drain 0 0.45

* W 4 L 8
Xdiode_a ref_a ref_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8
Xtail1_a drain1_a ref_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8
Xtail2_a drain2_a ref_a 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8
Vtail1_a drain drain1_a 0
Vtail2_a drain drain2_a 0

* W 8 L 8
Xdiode_b ref_b ref_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
Xtail1_b drain1_b ref_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
Xtail2_b drain2_b ref_b 0 0 sky130_fd_pr__nfet_01v8 w=8 l=8
Vtail1_b drain drain1_b 0
Vtail2_b drain drain2_b 0

* W 16 L 8
Xdiode_c ref_c ref_c 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8
Xtail1_c drain1_c ref_c 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8
Xtail2_c drain2_c ref_c 0 0 sky130_fd_pr__nfet_01v8 w=16 l=8
Vtail1_c drain drain1_c 0
Vtail2_c drain drain2_c 0

.control
set num_threads=1
set numdgt=3
setplot new
set store = $curplot
let samples = 40

* tail currents over the reference, one vector per set, tail and current
foreach set a b c
  foreach tail 1 2
    let r{$tail}_{$set}_2n = vector(samples)
    let r{$tail}_{$set}_4n = vector(samples)
  end
end

* Each sample reloads the deck after setseed, because agauss is drawn when the deck is parsed.
* Seeds run from 1, since setseed refuses 0.
let k = 0
dowhile k < samples
  let seed = k + 1
  setseed $&seed
  mc_source
  dc Iref 2n 4n 2n
  set sample = $curplot
  setplot $store
  foreach set a b c
    foreach tail 1 2
      let r{$tail}_{$set}_2n[k] = {$sample}.i(Vtail{$tail}_{$set})[0] / {$sample}.i(Vsense)[0]
      let r{$tail}_{$set}_4n[k] = {$sample}.i(Vtail{$tail}_{$set})[1] / {$sample}.i(Vsense)[1]
    end
  end
  destroy $sample
  let k = k + 1
end

* gm/I of each diode at 2 nA, last sample
op
print @m.xdiode_a.msky130_fd_pr__nfet_01v8[gm] / @m.xdiode_a.msky130_fd_pr__nfet_01v8[id]
print @m.xdiode_b.msky130_fd_pr__nfet_01v8[gm] / @m.xdiode_b.msky130_fd_pr__nfet_01v8[id]
print @m.xdiode_c.msky130_fd_pr__nfet_01v8[gm] / @m.xdiode_c.msky130_fd_pr__nfet_01v8[id]
setplot $store

* spreads in per cent of the mean
foreach set a b c
  foreach current 2n 4n
    let r1 = r1_{$set}_{$current}
    let r2 = r2_{$set}_{$current}
    let mean_r1 = mean(r1)
    let mean_r2 = mean(r2)
    let sigma_r1 = 100 * stddev(r1) / mean(r1)
    let sigma_r2 = 100 * stddev(r2) / mean(r2)
    let sigma_r1_r2 = 100 * stddev(r1 / r2) / mean(r1 / r2)
    let sigma_device = sigma_r1_r2 / sqrt(2)
    let fc_3sigma_formula = 3 * sqrt(sigma_device^2 + sigma_device^2 / 2)
    let q_3sigma_formula = 3 * sigma_device / sqrt(2)
    let fc_3sigma_direct = 300 * stddev(sqrt(r1 * r2)) / mean(sqrt(r1 * r2))
    let q_3sigma_direct = 300 * stddev(sqrt(r1 / r2)) / mean(sqrt(r1 / r2))
    let q_low = 0.707 * (1 - q_3sigma_direct / 100)
    let q_high = 0.707 * (1 + q_3sigma_direct / 100)
    echo
    echo set $set at $current
    print mean_r1 mean_r2 sigma_r1 sigma_r2 sigma_r1_r2 sigma_device
    print fc_3sigma_formula q_3sigma_formula fc_3sigma_direct q_3sigma_direct q_low q_high
  end
end
.endc
