# Parameter file case for the reader tests: one inverter arc edge in the normalised form and both
# data edges of one setup surface, fitted to bisected values rounded to 0.01 ps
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
seven_term = "k_one + k_c*c + k_sqrt_p*sqrt(p) + k_sqrt_pc*sqrt(p*c) + k_ln_p*ln(p) + k_ln_p_ln_c*ln(p)*ln(c) + k_c_ln_c*c*ln(c), p = data slew, c = clock slew (ps), k_NAME = coefficient NAME"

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

[[constraints]]
cell = "DFFHQNx1_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "setup_rising"
constrained_edge = "rise"
load_ff = 2.88
form = "seven_term"
worst_fit_ratio = 0.0020277129200151046
worst_unseen_ratio = 0.002407955685140628
worst_table_ratio = 0.18779497255318844
highest_rung = 1
runs = 342
fit_points = [[5.0, 5.0, 16.38], [20.0, 5.0, 21.19], [80.0, 5.0, 30.3], [320.0, 5.0, 48.03], [5.0, 20.0, 14.93], [20.0, 20.0, 19.51], [80.0, 20.0, 28.45], [320.0, 20.0, 46.14], [5.0, 80.0, 11.0], [20.0, 80.0, 15.41], [80.0, 80.0, 24.31], [320.0, 80.0, 42.18], [5.0, 320.0, 0.05], [20.0, 320.0, 4.41], [80.0, 320.0, 13.5], [320.0, 320.0, 32.05]]
unseen_points = [[56.6, 10.0, 26.68, 26.68334160917718, 26.452017138347042], [226.0, 56.6, 37.84, 37.839380956681914, 37.46441005489363], [10.0, 226.0, 5.67, 5.665184088629719, 5.838975418760278]]

[constraints.coefficients]
one = 12.001972363300949
c = -0.12020775531556008
sqrt_p = 1.8999320783797025
sqrt_pc = 0.012003478543636889
ln_p = 0.5992080447886824
ln_p_ln_c = -0.1497157561630209
c_ln_c = 0.012032515747206419

[[constraints]]
cell = "DFFHQNx1_ASAP7_75t_R"
pin = "D"
related = "CLK"
timing_type = "setup_rising"
constrained_edge = "fall"
load_ff = 2.88
form = "seven_term"
worst_fit_ratio = 0.0014799568626440163
worst_unseen_ratio = 0.0035874098494055318
worst_table_ratio = 0.19469994424605197
highest_rung = 1
runs = 342
fit_points = [[5.0, 5.0, 6.03], [20.0, 5.0, 10.88], [80.0, 5.0, 20.26], [320.0, 5.0, 38.68], [5.0, 20.0, 3.63], [20.0, 20.0, 8.34], [80.0, 20.0, 17.63], [320.0, 20.0, 36.06], [5.0, 80.0, -4.13], [20.0, 80.0, 0.49], [80.0, 80.0, 9.78], [320.0, 80.0, 28.42], [5.0, 320.0, -29.72], [20.0, 320.0, -25.1], [80.0, 320.0, -15.6], [320.0, 320.0, 3.65]]
unseen_points = [[56.6, 10.0, 16.31, 16.314841931374506, 16.07810798013577], [226.0, 56.6, 25.28, 25.287174819698812, 24.890600111507897], [10.0, 226.0, -18.35, -18.34981776627999, -18.141948726359942]]

[constraints.coefficients]
one = 1.999003523502817
c = -0.1997730106714267
sqrt_p = 2.000599890606805
sqrt_pc = 0.01002903402426385
ln_p = 0.3999460496867503
ln_p_ln_c = -0.10059752656192623
c_ln_c = 0.014963846651863323
