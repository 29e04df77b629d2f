# Parameter file of the partial kit's inverter at tt, whose fall edge has no unseen points.
generator = "aleff fit"
corner = "tt"
process = "tt"
vdd = 0.7
temp = 25.0
tau_ps = 2.0

[units]
time = "ps"
capacitance = "fF"

[forms]
pure = "tau*(g*h + p), h = C/Cin"
shielded = "tau*(g*h + p) + a*s + b*sqrt(tau*s) + c*tau*sqrt(h), h = C/Cin"
normalised = "t*(1 + G(s/t)), t = tau*(g*h + p), G(x) = f1*x + f2*sqrt(x) + f3*x/(1 + x) + f4*ln(1 + x), h = C/Cin"

[calibration]
cells = ["TINY_ASAP7_75t_R"]
slews_ps = [5.0, 20.0]
loads_ff = [0.72, 2.88]
parasitics = [2.5]
worst_fit_ratio = 0.5

[[pins]]
cell = "TINY_ASAP7_75t_R"
pin = "A"
rise_ff = 0.5
fall_ff = 0.5
slew_ps = 20.0

[[arcs]]
cell = "TINY_ASAP7_75t_R"
related = "A"
output = "Y"
timing_sense = "negative_unate"
input_edge = "fall"
output_edge = "rise"
cin_ff = 0.5
rung = 0
fit_points = [[5.0, 0.72, 6.0, 9.0]]
unseen_points = [[10.0, 1.44]]

[arcs.delay]
form = "shielded"
g = 1.0
p = 2.5
a = 0.0
b = 0.0
c = 0.0
worst_fit_ratio = 0.5

[arcs.slew]
form = "shielded"
g = 2.0
p = 1.0
a = 0.0
b = 0.0
c = 0.0
worst_fit_ratio = 0.5

[[arcs.beside]]
fit = "pure"

[arcs.beside.delay]
form = "pure"
g = 1.0
p = 2.5
worst_fit_ratio = 0.5

[arcs.beside.slew]
form = "pure"
g = 2.0
p = 1.0
worst_fit_ratio = 0.5

[[arcs]]
cell = "TINY_ASAP7_75t_R"
related = "A"
output = "Y"
timing_sense = "negative_unate"
input_edge = "rise"
output_edge = "fall"
cin_ff = 0.5
rung = 0
fit_points = [[5.0, 0.72, 5.0, 8.0]]
unseen_points = []

[arcs.delay]
form = "shielded"
g = 1.0
p = 2.0
a = 0.0
b = 0.0
c = 0.0
worst_fit_ratio = 0.5

[arcs.slew]
form = "shielded"
g = 2.0
p = 1.0
a = 0.0
b = 0.0
c = 0.0
worst_fit_ratio = 0.5

[[arcs.beside]]
fit = "pure"

[arcs.beside.delay]
form = "pure"
g = 1.0
p = 2.0
worst_fit_ratio = 0.5

[arcs.beside.slew]
form = "pure"
g = 2.0
p = 1.0
worst_fit_ratio = 0.5
