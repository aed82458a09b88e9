CSA closed-loop output impedance
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}
iout 0 out dc 0 ac 1

.control
ac dec 20 1k 100meg
let impedance = mag(v(out))
meas ac zout_ohm find impedance at=1meg
let zout_kohm = zout_ohm / 1e3
echo "zout_kohm = $&zout_kohm"
.endc
.end
