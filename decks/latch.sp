* {{ cell }} {{ related }} to {{ output }} at {{ corner }}
.include "{{ model_card }}"
.include "{{ netlist }}"
.option klu{% if options is defined %}{{ options }}{% endif %}
.temp {{ temp }}

* supplies, ramped from zero because the latch has no DC operating point
Vdd vdd 0 pwl(0 0 20p {{ vdd }})
Vss vss 0 0

* stimulus, retimed for every point by alter
Vclk clk 0 pulse(0 {{ vdd }} 60p 25p 25p 100p 250p)
Vd d 0 pulse(0 {{ vdd }} 250p 25p 25p 475p 1000p)

* cell and load
X1 {{ nodes }} {{ cell }}
Cload {{ output }} 0 1f
.end
