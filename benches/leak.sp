CSA output baseline against input leakage
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* Detector leakage is drawn out of the input node
.param leakage = 0 leaking = 0
il in 0 dc {leakage + leaking * ileak}

.control
* The baseline is read from its own plot, because a value carried as a string keeps only six digits.
op
set baseplot = $curplot

* SWEEP
* Each op makes a new plot, so the largest shift is carried as a string.
set largest = 0
foreach amps 1n 2n 5n 10n
  alterparam leakage = $amps
  reset
  op
  let shift = (v(out) - {$baseplot}.out) * 1e3
  echo "shift_{$amps}a_mv = $&shift"
  let largest = $largest
  if abs(shift) > abs(largest)
    set largest = $&shift
  end
end
let largest = abs($largest)
echo "shift_max_mv = $&largest"

* ROW POINT
alterparam leakage = 0
alterparam leaking = 1
reset
op
let shift = abs(v(out) - {$baseplot}.out) * 1e3
echo "shift_mv = $&shift"
.endc
.end
