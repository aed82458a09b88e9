CSA output baseline against input leakage up to 100 nA, for characterisation
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* Detector leakage is drawn out of the input node
.param leakage = 0
il in 0 dc {leakage}

.control
* The baseline is read from its own plot, because a value carried as a string keeps only six digits.
op
set baseplot = $curplot
let baseline_v = v(out)
echo "baseline_v = $&baseline_v"

* SWEEP
foreach amps 1n 2n 5n 10n 20n 50n 100n
  alterparam leakage = $amps
  reset
  op
  let shift = (v(out) - {$baseplot}.out) * 1e3
  echo "shift_{$amps}a_mv = $&shift"
end
.endc
.end
