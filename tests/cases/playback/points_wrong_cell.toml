# second point names the flop without its library suffix
[[point]]
cell = "DFFHQNx1_ASAP7_75t_R"
related = "CLK"
output = "QN"
slew_ps = 113.0
load_ff = 17.3

[[point]]
cell = "DFFHQNx1"
related = "CLK"
output = "QN"
slew_ps = 7.5
load_ff = 40.0
