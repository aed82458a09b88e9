CSA noise of each device at {{ corner.name }}, with G_Q from a 1 ke- pulse in the same run
.lib {{ library }} {{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temp }}
xdut in out ibias ikrum vdd 0 {{ cell }}
vdd vdd 0 {{ corner.vdd }}
ib ibias 0 {{ ibias }}
ik ikrum 0 {{ ikrum }}
cd in 0 {{ corner.cdet }}
cl out 0 {{ corner.cload }}
* 1 ke- of collected electrons as a 1 ns pulse, with the AC source of the noise run
iq in 0 dc 0 ac 1 pulse(0 {{ 1000 * 1.602177e-19 / 1e-9 }} 100n 0.1n 0.1n 0.9n 1)

.control
tran 0.2n 2u 0 1n
meas tran base avg v(out) from=50n to=99n
meas tran peak max v(out) from=100n to=2u
let gq_mv_per_ke = (peak - base) * 1e3
echo "gq_mv_per_ke = $&gq_mv_per_ke"
* pts_per_summary = 1 adds every instance's noise to both plots, integrated in noise2
noise v(out) iq dec 20 1 10g 1
setplot noise2
print all
.endc
.end
