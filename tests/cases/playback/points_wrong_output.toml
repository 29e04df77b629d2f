# the flop has QN only
[[point]]
cell = "DFFHQNx1_ASAP7_75t_R"
related = "CLK"
output = "Q"
slew_ps = 113.0
load_ff = 17.3
