# inverter point, for a run that leaves the inverters out
[[point]]
cell = "INVx1_ASAP7_75t_R"
related = "A"
output = "Y"
slew_ps = 113.0
load_ff = 17.3
