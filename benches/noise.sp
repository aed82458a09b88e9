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

.control
tran 0.2n 2u 0 1n
meas tran base avg v(out) from=50n to=99n
meas tran peak max v(out) from=100n to=2u
let volts_per_electron = (peak - base) / 1000
set volts_per_electron = $&volts_per_electron

noise v(out) iq dec 20 1 10g
setplot noise2
let output_rms = onoise_total
let enc_bare_e = output_rms / $volts_per_electron
let output_noise_uv = output_rms * 1e6
echo "output_noise_uv = $&output_noise_uv"
echo "enc_bare_e = $&enc_bare_e"
.endc
.end
