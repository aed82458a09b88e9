{{ cell }} extracted, junction capacitance of every transistor at the operating point
.lib {{ library }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}
xdut {{ ports | join(" ") }} {{ cell }}
vdd vdd 0 {{ vdd }}
vss vss 0 0
ib ibias 0 {{ ibias }}
ik ikrum 0 {{ ikrum }}

.control
op
{%- for path in paths %}
print @{{ path }}[capbd]
print @{{ path }}[capbs]
{%- endfor %}
.endc
.end
