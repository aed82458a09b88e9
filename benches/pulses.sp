CSA pulse response at 1, 4, 10 and 30 ke-, for characterisation
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* Collected electrons leave the input node as a 1 ns current pulse once the baseline has settled
.param kilo = 1
.param width = 1n
.param settle = 300u
iq in 0 pulse(0 {kilo * 1000 * 1.602177e-19 / width} {settle} 0.1n 0.1n {width - 0.1n} 1)

* TIME STEP
* As in the tran bench, these sources drive nothing. Their breakpoints hold the step at 1 ns or less
* from 100 ns before the pulse to 500 ns after it, and at 100 ns or less up to 64 us.
vfine fine 0 pulse(0 1 {settle - 100n} 1n 1n 1n 4n 150)
vtail tail 0 pulse(0 1 {settle + 500n} 100n 100n 100n 400n 160)

.control
* Each pulse is read against the output at the operating point, over 16 us after it. The waveform of
* each charge is left in the run's folder as pulse_<N>ke.txt (time, v(out)).
let settle = 300u
let stop = settle + 16u
alterparam settle = $&settle
foreach kilo 1 4 10 30
  alterparam kilo = $kilo
  reset
  tran 1u $&stop
  let shift = v(out) - v(out)[0]
  meas tran base find shift at=$&settle
  meas tran peak max shift from=$&settle to=$&stop
  meas tran tpeak max_at shift from=$&settle to=$&stop
  meas tran low min shift from=tpeak to=$&stop
  let height = peak - base
  * A pulse that does not rise above its baseline voids the run through this division
  let rise = 1 / (height gt 0)
  let peak_mv = height * 1e3
  let gain_mv_per_ke = height * 1e3 / $kilo
  let peaking_ns = (tpeak - settle) * 1e9
  let undershoot_pct = (base - low) * 100 / height
  echo "peak_{$kilo}ke_mv = $&peak_mv"
  echo "gain_{$kilo}ke_mv_per_ke = $&gain_mv_per_ke"
  echo "peaking_{$kilo}ke_ns = $&peaking_ns"
  echo "undershoot_{$kilo}ke_pct = $&undershoot_pct"
  wrdata pulse_{$kilo}ke.txt v(out)
end
.endc
.end
