CSA output baseline against input leakage
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* Detector leakage is drawn out of the input node
.param leaking = 0
il in 0 dc {leaking * ileak}

.control
op
let base0 = v(out)
set base0 = $&base0
alterparam leaking = 1
reset
op
let shift_mv = (v(out) - $base0) * 1e3
echo "shift_mv = $&shift_mv"
.endc
.end
