* {{ cell }} input to output at {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option klu{% if options is defined %}{{ options }}{% endif %}
.temp {{ temp }}

* supplies
Vdd vdd 0 pwl(0 0 20p {{ vdd }})
Vss vss 0 0

* stimulus, retimed for every point by alter
Va a 0 pulse(0 {{ vdd }} 200p 25p 25p 100p 1000p)

* cell and load
X1 {{ nodes }} {{ cell }}
Cload {{ output }} 0 1f
.end
