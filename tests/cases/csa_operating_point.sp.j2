CSA operating point at tt for the equation layer's node voltages
.lib {{ library }} tt
.include {{ cells }}
.temp 27
xdut in out ibias ikrum vdd 0 {{ cell }}
vdd vdd 0 3.3
ib ibias 0 {{ ibias }}
ik ikrum 0 {{ ikrum }}

.control
op
{%- for net in nets %}
print v({{ net }})
{%- endfor %}
{%- for path in paths %}
print @{{ path }}[gm]
print @{{ path }}[id]
{%- endfor %}
print i(vdd)
.endc
.end
