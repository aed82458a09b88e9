{{ model }} at {{ corner }}: gm/ID sweep of {{ geometries | length }} geometries
.lib {{ library }} {{ corner }}
vg g 0 dc 0 ac 1
vd d 0 dc 0
vb b 0 dc 0
vm d dm 0
hn nout 0 vm 1
{% for geometry in geometries -%}
x{{ geometry.name }} dm g 0 b {{ model }} w={{ geometry.total_width }} l={{ geometry.length }} nf={{ geometry.fingers }}
{% endfor %}
.control
set filetype=binary
set appendwrite
{%- for block in blocks %}

* {{ block.temp }} C
option temp={{ block.temp }}
save v(d) v(b)
{%- for geometry in geometries %}
save{% for quantity in quantities %} @{{ geometry.path }}[{{ quantity }}]{% endfor %}
{%- endfor %}
{%- for vb, vd in block.sweeps %}
alter vb dc={{ vb }}
alter vd dc={{ vd }}
dc vg {{ vgs }}
write sweep_{{ block.index }}.raw
destroy all
{%- endfor %}
delete all
{%- for vb, vd, vg in block.noise %}
alter vb dc={{ vb }}
alter vd dc={{ vd }}
alter vg dc={{ vg }}
noise v(nout) vg dec 1 {{ noise_start }} {{ noise_stop }} 1
setplot previous
write noise_{{ block.index }}.raw
destroy all
{%- endfor %}
{%- endfor %}
.endc
.end
