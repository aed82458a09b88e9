CSA output noise and ENC without the pad network
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* 1 ke- of collected electrons as a 1 ns pulse, for G_Q
.param width = 1n
iq in 0 dc 0 ac 1 pulse(0 {1000 * 1.602177e-19 / width} 100n 0.1n 0.1n {width - 0.1n} 1)

* Detector leakage, drawn out of the input node, off for the ENC row
.param leaking = 0
il in 0 dc {leaking * ileak}

.control
* NO LEAKAGE
tran 0.2n 2u 0 1n
meas tran base avg v(out) from=50n to=99n
meas tran peak max v(out) from=100n to=2u
let volts_per_electron = (peak - base) / 1000
set volts_per_electron = $&volts_per_electron
noise v(out) iq dec 20 1 10g
setplot noise2
let output_noise_uv = onoise_total * 1e6
let enc_bare_e = onoise_total / $volts_per_electron
echo "output_noise_uv = $&output_noise_uv"
echo "enc_bare_e = $&enc_bare_e"

* 10 NA OF LEAKAGE
* The detector's shot noise 2qI is added as the integral of 2qI |Z(f)|^2, where
* Z = v(out)/i(in) comes from the ratio of output to input-referred noise.
alterparam leaking = 1
reset
tran 0.2n 2u 0 1n
meas tran base_leak avg v(out) from=50n to=99n
meas tran peak_leak max v(out) from=100n to=2u
let volts_per_electron = (peak_leak - base_leak) / 1000
set volts_per_electron = $&volts_per_electron
noise v(out) iq dec 20 1 10g
setplot noise3
let frequencies = frequency
let points = length(frequencies)
let impedance_squared = (onoise_spectrum / inoise_spectrum)^2
let lower = impedance_squared[0, points - 2]
let upper = impedance_squared[1, points - 1]
let steps = frequencies[1, points - 1] - frequencies[0, points - 2]
let impedance_area = mean((lower + upper) / 2 * steps) * (points - 1)
let shot_squared = 2 * 1.602177e-19 * @il[dc] * impedance_area
set shot_squared = $&shot_squared
setplot noise4
let enc_leak_e = sqrt(onoise_total^2 + $shot_squared) / $volts_per_electron
echo "enc_leak_e = $&enc_leak_e"
.endc
.end
