* {{ cell }} pin {{ pin }} capacitance at {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option klu{% if options is defined %}{{ options }}{% endif %}
.temp {{ temp }}

* supplies
Vdd vdd 0 pwl(0 0 20p {{ vdd }})
Vss vss 0 0

* the pin under test is driven, other inputs are held low
{% for input in inputs %}V{{ input }} {{ input }} 0 {% if input == pin %}pulse(0 {{ vdd }} 200p 25p 25p 300p 2000p){% else %}0{% endif %}
{% endfor %}
* cell and loads
X1 {{ nodes }} {{ cell }}
{% for output in outputs %}Cload_{{ output }} {{ output }} 0 1f
{% endfor %}.end
