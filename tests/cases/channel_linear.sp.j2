Linear model of the CSA channel for the equation layer's second simulation
* Ideal elements only: G sources are noiseless conductances and transconductances,
* and each noise source is a resistor shorted by a 0 V source whose current an
* F source copies into the nodes.
.options temp={{ celsius }} tnom={{ celsius }}

* CHARGE
iq {{ det }} 0 dc 0 ac 1 pulse(0 {{ charge / 1e-9 }} 0 0.1n 0.1n 0.9n 1)
{%- if rs > 0 %}
cdet det 0 {{ cdet }}
rs det in {{ rs }}
{%- endif %}
cin in 0 {{ cin }}
cf in out {{ cf }}

* GAIN STAGE
gamp out 0 in 0 {{ gm }}
gout out 0 out 0 {{ go }}
cz out 0 {{ cz }}

* KRUMMENACHER NETWORK
{%- if ct > 0 %}
gm1 in tail 0 tail {{ gmn }}
gb1 in tail 0 tail {{ gmbs }}
gm2 nk tail out tail {{ gmn }}
gb2 nk tail 0 tail {{ gmbs }}
ct tail 0 {{ ct }}
{%- for coupling in couplings %}
* dQ/dV of {{ coupling.to }} against {{ coupling.source }}, copied from a capacitor's current
ex{{ loop.index }} x{{ loop.index }} 0 {{ coupling.source }} 0 1
cx{{ loop.index }} x{{ loop.index }} y{{ loop.index }} {{ coupling.value | abs }}
vx{{ loop.index }} y{{ loop.index }} 0 dc 0
fx{{ loop.index }} 0 {{ coupling.to }} vx{{ loop.index }} {{ -1 if coupling.value > 0 else 1 }}
{%- endfor %}
{%- else %}
gm1 in 0 out 0 {{ -gmn / 2 }}
gm2 nk 0 out 0 {{ gmn / 2 }}
{%- endif %}
gm3 in 0 nk 0 {{ gmp }}
ck nk 0 {{ ck }}

* NOISE
{%- for source in sources %}
r{{ source.name }} n{{ source.name }} 0 {{ source.resistance }}{% if source.model %} {{ source.model }}{% endif %}
v{{ source.name }} n{{ source.name }} m{{ source.name }} dc {{ source.bias }}
vs{{ source.name }} m{{ source.name }} 0 dc 0
{%- if source.corner %}
* first-order low-pass of the source through a unit conductance and its capacitor
fl{{ source.name }} 0 l{{ source.name }} vs{{ source.name }} 1
gl{{ source.name }} l{{ source.name }} 0 l{{ source.name }} 0 1
cl{{ source.name }} l{{ source.name }} 0 {{ 1 / (2 * 3.141592653589793 * source.corner) }}
{%- for node, weight in source.nodes %}
g{{ source.name }}_{{ loop.index }} 0 {{ node }} l{{ source.name }} 0 {{ weight }}
{%- endfor %}
{%- else %}
{%- for node, weight in source.nodes %}
f{{ source.name }}_{{ loop.index }} 0 {{ node }} vs{{ source.name }} {{ weight }}
{%- endfor %}
{%- endif %}
{%- if source.model %}
.model {{ source.model }} R (kf={{ source.kf }} af=0 ef={{ source.exponent }})
{%- endif %}
{%- endfor %}

.control
ac dec 20 1k 1g
wrdata {{ ac_file }} v(out)
noise v(out) iq dec 50 1 10g
setplot previous
wrdata {{ spectrum_file }} onoise_spectrum
setplot noise2
echo "onoise_total = $&onoise_total"
tran 0.1n {{ stop }} 0 0.5n
wrdata {{ tran_file }} v(out)
.endc
.end
