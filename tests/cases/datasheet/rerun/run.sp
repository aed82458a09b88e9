RC step for the rerun tests
v1 a 0 pulse(0 1 1u 1n 1n 10u 20u 1)
r1 a b 1k
c1 b 0 1n
.control
tran 10n 5u
meas tran final find v(b) at=5u
let settled = final * 1e3
echo "settled_mv = $&settled"
.endc
.end
