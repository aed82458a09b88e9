CSA operating point and supply current
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

.control
op
let idd_ua = -i(vdd) * 1e6
let baseline_v = v(out)
echo "idd_ua = $&idd_ua"
echo "baseline_v = $&baseline_v"
.endc
.end
