CSA schematic at tt for the equation layer's second simulation
.lib {{ library }} tt
.include {{ cells }}
.temp 27
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 3.3
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 100f
cl out 0 30f
* 1 ke- of collected electrons as a 1 ns pulse, with the AC source of the gain and noise runs
iq in 0 dc 0 ac 1 pulse(0 {{ 1000 * 1.602177e-19 / 1e-9 }} 100n 0.1n 0.1n 0.9n 1)

.control
set ngbehavior=hsa
tran 0.2n 2u 0 1n
meas tran base avg v(out) from=50n to=99n
meas tran peak max v(out) from=100n to=2u
meas tran peak_at max_at v(out) from=100n to=2u
let height_mv = (peak - base) * 1e3
let peaking_ns = (peak_at - 100.5n) * 1e9
echo "height_mv = $&height_mv"
echo "peaking_ns = $&peaking_ns"
ac dec 10 1 10
let gain = -v(out) / v(in)
let gain_db = db(gain[0])
echo "gain_db = $&gain_db"
noise v(out) iq dec 20 1 10g
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
