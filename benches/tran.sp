CSA charge injection, one charge a run from a settled baseline
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* Collected electrons leave the input node as a 1 ns current pulse
.param electrons = 1000
.param width = 1n
iq in 0 pulse(0 {electrons * 1.602177e-19 / width} 100n 0.1n 0.1n {width - 0.1n} 1)

.control
* 1 ke- and 4 ke-; the undershoot is the largest fall below the baseline after the peak, over the height
alterparam electrons = 1000
reset
tran 0.2n 2u 0 1n
meas tran base1 avg v(out) from=50n to=99n
meas tran peak1 max v(out) from=100n to=2u
meas tran tpeak1 max_at v(out) from=100n to=2u
meas tran low1 min v(out) from=tpeak1 to=2u
let height1 = peak1 - base1
let undershoot_pct = (base1 - low1) * 100 / height1
* an output that never falls below its baseline has no undershoot
if undershoot_pct < 0
  let undershoot_pct = 0
end
echo "undershoot_pct = $&undershoot_pct"
set height1 = $&height1
alterparam electrons = 4000
reset
tran 0.2n 2u 0 1n
meas tran base4 avg v(out) from=50n to=99n
meas tran peak4 max v(out) from=100n to=2u
meas tran tpeak4 max_at v(out) from=100n to=2u
let height4 = peak4 - base4
let gain_mv_per_ke = (height4 - $height1) * 1e3 / 3
let peaking_ns = (tpeak4 - 100n) * 1e9
echo "gain_mv_per_ke = $&gain_mv_per_ke"
echo "peaking_ns = $&peaking_ns"

* 10 ke- recovery
alterparam electrons = 10000
reset
tran 0.5n 6u 0 2n
meas tran base10 avg v(out) from=50n to=99n
meas tran peak10 max v(out) from=100n to=6u
meas tran tpeak10 max_at v(out) from=100n to=6u
meas tran low10 min v(out) from=tpeak10 to=6u
let undershoot_10ke_pct = (base10 - low10) * 100 / (peak10 - base10)
if undershoot_10ke_pct < 0
  let undershoot_10ke_pct = 0
end
echo "undershoot_10ke_pct = $&undershoot_10ke_pct"
let band = 0.01 * (peak10 - base10)
let error = abs(v(out) - base10) - band
meas tran exit10 when error=0 fall=last from=100n to=6u
let recovery_us = (exit10 - 100n) * 1e6
echo "recovery_us = $&recovery_us"
.endc
.end
