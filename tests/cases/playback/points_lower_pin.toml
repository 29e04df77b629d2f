# clock pin in lower case
[[point]]
cell = "DFFHQNx1_ASAP7_75t_R"
related = "clk"
output = "QN"
slew_ps = 113.0
load_ff = 17.3
