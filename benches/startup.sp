CSA start-up with vdd ramped from 0 V in 10 us
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
ib ibias 0 dc 300n pwl(0 0 10u 300n)
ik ikrum 0 dc 20n pwl(0 0 10u 20n)
cd in 0 {cdet}
cl out 0 {cload}

.control
op
let target = v(out)
set target = $&target
tran 100n 400u 0 500n uic
let error = abs(v(out) - $target) - 10m
meas tran settled when error=0 fall=last from=10u to=400u
meas tran final_error max error from=390u to=400u
let settle_us = settled * 1e6
let final_mv = (final_error + 10m) * 1e3
echo "settle_us = $&settle_us"
echo "final_mv = $&final_mv"
.endc
.end
