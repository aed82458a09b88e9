Direct operating point, finite differences, AC and noise of one kit transistor
.lib {{ library }} {{ corner }}
vg g 0 dc {{ vg }} ac 1
vd d 0 dc {{ vd }}
vb b 0 dc {{ vb }}
vm d dm 0
hn nout 0 vm 1
vs s 0 0
xdut dm g s b {{ model }} w={{ width }} l={{ length }} nf=1

.temp {{ temp }}

.control
op
echo "gm_op = $&@{{ path }}[gm]"
echo "vth_op = $&@{{ path }}[vth]"
echo "vdsat_op = $&@{{ path }}[vdsat]"
echo "id_terminal = $&vm#branch"
alter vg dc={{ vg_up }}
op
echo "id_gate_up = $&vm#branch"
alter vg dc={{ vg_down }}
op
echo "id_gate_down = $&vm#branch"
alter vg dc={{ vg }}
alter vd dc={{ vd_up }}
op
echo "id_drain_up = $&vm#branch"
alter vd dc={{ vd_down }}
op
echo "id_drain_down = $&vm#branch"
alter vd dc={{ vd }}
alter vb dc={{ vb_up }}
op
echo "id_body_up = $&vm#branch"
alter vb dc={{ vb_down }}
op
echo "id_body_down = $&vm#branch"
alter vb dc={{ vb }}
ac lin 1 1e5 1e5
let cgg_ac = -imag(vg#branch) / (2 * pi * 1e5)
echo "cgg_ac = $&cgg_ac"
ac lin 1 1e7 1e7
let current_gain = abs(vm#branch / vg#branch)
echo "current_gain = $&current_gain"
alter vg ac=0
alter vd ac=1
ac lin 1 1e5 1e5
let cgd_ac = imag(vg#branch) / (2 * pi * 1e5)
let cdd_ac = imag(vm#branch) / (2 * pi * 1e5)
echo "cgd_ac = $&cgd_ac"
echo "cdd_ac = $&cdd_ac"
alter vd ac=0
alter vb ac=1
ac lin 1 1e5 1e5
let cgb_ac = imag(vg#branch) / (2 * pi * 1e5)
echo "cgb_ac = $&cgb_ac"
alter vb ac=0
alter vs ac=1
ac lin 1 1e5 1e5
let cds_ac = imag(vm#branch) / (2 * pi * 1e5)
let css_ac = -imag(vs#branch) / (2 * pi * 1e5)
echo "cds_ac = $&cds_ac"
echo "css_ac = $&css_ac"
alter vs ac=0
alter vg ac=1
ac lin 1 1e5 1e5
let csg_ac = -imag(vs#branch) / (2 * pi * 1e5)
echo "csg_ac = $&csg_ac"
noise v(nout) vg dec 2 1e3 1e5
setplot previous
let noise_low = onoise_spectrum[0]
let noise_high = onoise_spectrum[4]
echo "noise_plot = $curplotname"
echo "noise_low = $&noise_low"
echo "noise_high = $&noise_high"
noise v(nout) vg dec 1 1e8 1e9
setplot previous
let noise_top = onoise_spectrum[0]
echo "noise_plot = $curplotname"
echo "noise_top = $&noise_top"
.endc
.end
