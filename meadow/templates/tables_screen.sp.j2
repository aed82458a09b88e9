{{ model }} at {{ corner }}: parameter check of {{ geometries | length }} geometries
.lib {{ library }} {{ corner }}
vg g 0 dc {{ bias }}
vd d 0 dc {{ bias }}
vb b 0 dc 0
{% for geometry in geometries -%}
x{{ geometry.name }} d g 0 b {{ model }} w={{ geometry.total_width }} l={{ geometry.length }} nf={{ geometry.fingers }}
{% endfor %}
.control
{%- for temp in temps %}
option temp={{ temp }}
op
{%- endfor %}
.endc
.end
