CSA charge injection, one charge a run from a settled baseline
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* Collected electrons leave the input node as a 1 ns current pulse once the baseline has settled
.param electrons = 1000
.param width = 1n
.param settle = 300u
iq in 0 pulse(0 {electrons * 1.602177e-19 / width} {settle} 0.1n 0.1n {width - 0.1n} 1)

* TIME STEP
* The run is long, so its largest step is 1 us. These sources drive nothing. Their breakpoints hold the
* step at 1 ns or less from 100 ns before the pulse to 500 ns after it, and at 100 ns or less up to 64 us.
vfine fine 0 pulse(0 1 {settle - 100n} 1n 1n 1n 4n 150)
vtail tail 0 pulse(0 1 {settle + 500n} 100n 100n 100n 400n 160)

.control
* Each pulse arrives after the settling time. The undershoot is judged over a span after the pulse, and the
* drift is the change of the output over an equal span before it. The span grows until the return has
* crossed its baseline and turned, with its lowest point in the first three quarters of the span.
let settle = 300u
let turn = 0.75
let drift_bound_pct = 0.1
set spans = ( 4u 16u 64u )
* meas keeps seven digits of its result, about 1 uV on the output, so every measure reads the output
* against its value at the operating point.
alterparam settle = $&settle

* 1 KE-
alterparam electrons = 1000
set found1 = 0
foreach span $spans
  reset
  let stop = settle + $span
  let early = settle - $span
  tran 1u $&stop
  let shift = v(out) - v(out)[0]
  meas tran base1 find shift at=$&settle
  meas tran early1 find shift at=$&early
  meas tran peak1 max shift from=$&settle to=$&stop
  meas tran tpeak1 max_at shift from=$&settle to=$&stop
  meas tran low1 min shift from=tpeak1 to=$&stop
  meas tran tlow1 min_at shift from=tpeak1 to=$&stop
  let span1 = $span
  let turned = settle + turn * $span
  if low1 < base1
    if tlow1 < turned
      set found1 = 1
      break
    end
  end
end
let height1 = peak1 - base1
* A pulse that does not rise above its baseline voids the run through this division
let rise1 = 1 / (height1 gt 0)
let drift_1ke_pct = (base1 - early1) * 100 / height1
let window_1ke_us = span1 * 1e6
echo "drift_1ke_pct = $&drift_1ke_pct"
echo "window_1ke_us = $&window_1ke_us"
if $found1 = 0
  echo "undershoot_pct left out: the return after 1 ke- has not crossed its baseline and turned within 64 us"
else
  if abs(drift_1ke_pct) > drift_bound_pct
    echo "undershoot_pct left out: the baseline before 1 ke- drifts by more than 0.1% of the 1 ke- height"
  else
    let undershoot_pct = (base1 - low1) * 100 / height1
    echo "undershoot_pct = $&undershoot_pct"
  end
end
set height1 = $&height1

* 4 KE-
alterparam electrons = 4000
reset
let stop = settle + 4u
let early = settle - 4u
tran 1u $&stop
let shift = v(out) - v(out)[0]
meas tran base4 find shift at=$&settle
meas tran early4 find shift at=$&early
meas tran peak4 max shift from=$&settle to=$&stop
meas tran tpeak4 max_at shift from=$&settle to=$&stop
let height4 = peak4 - base4
let rise4 = 1 / (height4 gt 0)
let drift_4ke_pct = (base4 - early4) * 100 / $height1
let gain_mv_per_ke = (height4 - $height1) * 1e3 / 3
let peaking_ns = (tpeak4 - settle) * 1e9
echo "drift_4ke_pct = $&drift_4ke_pct"
echo "gain_mv_per_ke = $&gain_mv_per_ke"
echo "peaking_ns = $&peaking_ns"

* 10 KE-
* This span must also hold the last return into the band of 1% of the height around the baseline.
alterparam electrons = 10000
set found10 = 0
set settled10 = 0
foreach span $spans
  reset
  let stop = settle + $span
  let early = settle - $span
  tran 1u $&stop
  let shift = v(out) - v(out)[0]
  meas tran base10 find shift at=$&settle
  meas tran early10 find shift at=$&early
  meas tran peak10 max shift from=$&settle to=$&stop
  meas tran tpeak10 max_at shift from=$&settle to=$&stop
  meas tran low10 min shift from=tpeak10 to=$&stop
  meas tran tlow10 min_at shift from=tpeak10 to=$&stop
  let span10 = $span
  let turned = settle + turn * $span
  let band = 0.01 * (peak10 - base10)
  let final = shift[length(shift) - 1]
  set found10 = 0
  set settled10 = 0
  if low10 < base10
    if tlow10 < turned
      set found10 = 1
    end
  end
  if abs(final - base10) < band
    set settled10 = 1
  end
  if $found10 = 1
    if $settled10 = 1
      break
    end
  end
end
let height10 = peak10 - base10
let rise10 = 1 / (height10 gt 0)
let drift_10ke_pct = (base10 - early10) * 100 / $height1
let window_10ke_us = span10 * 1e6
echo "drift_10ke_pct = $&drift_10ke_pct"
echo "window_10ke_us = $&window_10ke_us"
if $found10 = 0
  echo "undershoot_10ke_pct left out: the return after 10 ke- has not crossed its baseline and turned within 64 us"
else
  if abs(drift_10ke_pct) > drift_bound_pct
    echo "undershoot_10ke_pct left out: the baseline before 10 ke- drifts by more than 0.1% of the 1 ke- height"
  else
    let undershoot_10ke_pct = (base10 - low10) * 100 / height10
    echo "undershoot_10ke_pct = $&undershoot_10ke_pct"
  end
end
if $settled10 = 0
  echo "recovery_us left out: the output after 10 ke- is outside the 1% band at the end of 64 us"
else
  let error = abs(shift - base10) - band
  meas tran exit10 when error=0 fall=last from=$&settle to=$&stop
  let recovery_us = (exit10 - settle) * 1e6
  echo "recovery_us = $&recovery_us"
end
.endc
.end
