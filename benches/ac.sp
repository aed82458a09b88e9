CSA open-loop gain with the loop closed at DC
* The input is the gate of M4, so -v(out)/v(in) is the gain stage's A(jw)
* while the Krummenacher loop holds the operating point.
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}
iin 0 in dc 0 ac 1

.control
ac dec 20 1 10g
let gain = -v(out) / v(in)
let gain_mag = db(gain)
meas ac gain_db find gain_mag at=1
meas ac gbp_hz when gain_mag=0 fall=1
let gbp_mhz = gbp_hz / 1e6
echo "gain_db = $&gain_db"
echo "gbp_mhz = $&gbp_mhz"

* SUPPLY REJECTION
alter iin acmag=0
alter vdd acmag=1
ac dec 20 1 10g
let vdd_gain = db(v(out) / v(vdd))
meas ac vdd_gain_1k_db find vdd_gain at=1k
meas ac vdd_gain_1m_db find vdd_gain at=1meg
echo "vdd_gain_1k_db = $&vdd_gain_1k_db"
echo "vdd_gain_1m_db = $&vdd_gain_1m_db"
.endc
.end
