# Parameter file case for the reader tests: one inverter arc edge in the normalised form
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
cells = ["INVx1_ASAP7_75t_R", "INVx4_ASAP7_75t_R"]
slews_ps = [5.0, 20.0]
loads_ff = [0.72, 2.88, 11.52, 46.08]
parasitics = [2.75, 2.92]
worst_fit_ratio = 1.63

[[pins]]
cell = "INVx1_ASAP7_75t_R"
pin = "A"
rise_ff = 0.54
fall_ff = 0.5
slew_ps = 20.0

[[arcs]]
cell = "INVx1_ASAP7_75t_R"
related = "A"
output = "Y"
timing_type = "combinational"
timing_sense = "negative_unate"
input_edge = "fall"
output_edge = "rise"
cin_ff = 0.5
rung = 0
fit_points = [[5.0, 0.72, 6.74, 8.89], [320.0, 46.08, 293.14, 427.94]]
unseen_points = [[10.0, 1.44], [226.0, 32.6]]

[arcs.delay]
form = "normalised"
g = 0.93
p = 0.81
f1 = -0.01
f2 = 0.875
f3 = -2.05
f4 = 0.85
worst_fit_ratio = 0.35

[arcs.slew]
form = "normalised"
g = 2.16
p = 1.03
f1 = 0.045
f2 = 0.51
f3 = -1.67
f4 = 0.57
worst_fit_ratio = 0.26

[[arcs.beside]]
fit = "pure"

[arcs.beside.delay]
form = "pure"
g = 1.06
p = 8.23
worst_fit_ratio = 12.3

[arcs.beside.slew]
form = "pure"
g = 2.21
p = 6.48
worst_fit_ratio = 12.6
