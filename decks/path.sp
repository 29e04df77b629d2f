* {{ title }}
.include "{{ model_card }}"
{% for netlist in netlists %}.include "{{ netlist }}"
{% endfor %}.option klu
.temp {{ temp }}

* supplies, ramped from zero because the flip-flops have no DC operating point
Vdd vdd 0 pwl(0 0 {{ supply_ramp }} {{ vdd }})
Vss vss 0 0

* inputs: the clock, the serial input and the enables
{% for source in sources %}{{ source }}
{% endfor %}
* the mapped netlist, wires ideal as in STA
{% for instance in instances %}{{ instance }}
{% endfor %}
* output loads as the SDC sets them
{% for load in loads %}{{ load }}
{% endfor %}
.{{ tran }}
{% for line in meas %}{{ line }}
{% endfor %}{{ control }}.end
