* {{ cell }} {{ pin }} against {{ clock }} at {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option klu{% if options is defined %}{{ options }}{% endif %}
.temp {{ temp }}

* supplies; every run starts from the operating point at the sources' levels at t = 0
Vdd vdd 0 {{ vdd }}
Vss vss 0 0

* clock and constrained pin, retimed for every run by alter
V{{ clock }} {{ clock }} 0 pulse(0 {{ vdd }} 60p 25p 25p 100p 250p)
V{{ pin }} {{ pin }} 0 pwl(0 0 1n 0)

* other inputs held at their side state's levels
{% for other in held %}V{{ other[0] }} {{ other[0] }} 0 {{ other[1] }}
{% endfor %}
* cell and load
X1 {{ nodes }} {{ cell }}
Cload {{ output }} 0 1f
.end
