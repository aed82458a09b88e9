CSA output noise spectrum without the pad network, for characterisation
xdut in out ibias ikrum vdd 0 csa
vdd vdd 0 {vdd}
ib ibias 0 300n
ik ikrum 0 20n
cd in 0 {cdet}
cl out 0 {cload}

* 1 ke- of collected electrons as a 1 ns pulse, for G_Q
.param width = 1n
iq in 0 dc 0 ac 1 pulse(0 {1000 * 1.602177e-19 / width} 100n 0.1n 0.1n {width - 0.1n} 1)

.control
tran 0.2n 2u 0 1n
meas tran base avg v(out) from=50n to=99n
meas tran peak max v(out) from=100n to=2u
let volts_per_electron = (peak - base) / 1000
set volts_per_electron = $&volts_per_electron

* SPECTRUM
* At 20 points a decade from 1 Hz, points 60, 100, 120 and 140 fall on 1 kHz, 100 kHz, 1 MHz and
* 10 MHz. The spectrum is left in the run's folder as onoise.txt (frequency, V/sqrt(Hz)).
noise v(out) iq dec 20 1 10g
setplot noise1
let onoise_1khz_nv = onoise_spectrum[60] * 1e9
let onoise_100khz_nv = onoise_spectrum[100] * 1e9
let onoise_1mhz_nv = onoise_spectrum[120] * 1e9
let onoise_10mhz_nv = onoise_spectrum[140] * 1e9
let point_1mhz = frequency[120]
echo "point_1mhz = $&point_1mhz"
echo "onoise_1khz_nv = $&onoise_1khz_nv"
echo "onoise_100khz_nv = $&onoise_100khz_nv"
echo "onoise_1mhz_nv = $&onoise_1mhz_nv"
echo "onoise_10mhz_nv = $&onoise_10mhz_nv"
wrdata onoise.txt onoise_spectrum
setplot noise2
let output_noise_uv = onoise_total * 1e6
let enc_bare_e = onoise_total / $volts_per_electron
echo "output_noise_uv = $&output_noise_uv"
echo "enc_bare_e = $&enc_bare_e"
.endc
.end
