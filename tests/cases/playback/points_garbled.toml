[[point]]
cell = "DFFHQNx1_ASAP7_75t_R"
slew_ps = "fast"
