{{ cell }} {{ what }} at {{ corner.name }}, figures of the behavioural model
{%- for line in header %}
{{ line }}
{%- endfor %}
xdut in out ibias ikrum vdd 0 {{ cell }}
vdd vdd 0 {{ corner.vdd }}
ib ibias 0 {{ ibias }}
ik ikrum 0 {{ ikrum }}
cd in 0 {{ corner.cdet }}
cl out 0 {{ corner.cload }}
iin 0 in dc 0 ac 1
il in 0 dc 0

.control
* OPERATING POINT
op
set baseplot = $curplot
let baseline_v = v(out)
let in_v = v(in)
let ibias_v = v(ibias)
let ikrum_v = v(ikrum)
let idd_ua = -i(vdd) * 1e6
echo "baseline_v = $&baseline_v"
echo "in_v = $&in_v"
echo "ibias_v = $&ibias_v"
echo "ikrum_v = $&ikrum_v"
echo "idd_ua = $&idd_ua"
{%- for name, probes in currents %}
let {{ name }} = ({% for probe in probes %}{% if not loop.first %} + {% endif %}abs(@{{ probe }}[id]){% endfor %}) * 1e9
echo "{{ name }} = $&{{ name }}"
{%- endfor %}
{%- for name, node in nodes %}
let {{ name }} = v({{ node }})
echo "{{ name }} = $&{{ name }}"
{%- endfor %}

* OPEN-LOOP GAIN
* The input is the gate of M4, as in the ac bench, and the Krummenacher loop holds the operating point.
ac dec 20 1 10g
let gain_mag = db(-v(out) / v(in))
meas ac gain_db find gain_mag at=1
meas ac gain_1meg_db find gain_mag at=1meg
meas ac gbp_hz when gain_mag=0 fall=1
let gbp_mhz = gbp_hz / 1e6
echo "gain_db = $&gain_db"
echo "gain_1meg_db = $&gain_1meg_db"
echo "gbp_mhz = $&gbp_mhz"

* LEAKAGE
* The shift is taken inside ngspice, because a printed value keeps only six digits.
alter il dc = {{ corner.ileak }}
op
let shift_mv = (v(out) - {$baseplot}.baseline_v) * 1e3
echo "shift_mv = $&shift_mv"
.endc
.end
