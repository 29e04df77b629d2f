# SDFHx2 whose next_state reads a pin the cell lacks
name = "SDFHx2_ASAP7_75t_R"
family = "SEQ"
template = "delay_template_7x7"
deck = "sequence.sp"

# output stage sized for twice the loads of the x1 grid (1.44 to 92.16 fF)
load_scale = 2.0

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "SE"
direction = "input"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "SI"
direction = "input"

[[pin]]
name = "QN"
direction = "output"
function = "IQN"

[ff]
iq = "IQ"
iqn = "IQN"
clocked_on = "CLK"
next_state = "(SE & SI) | (!SE & DX)"

# every (SE, D, SI) state that stores the value each edge needs
[[arc]]
related = "CLK"
output = "QN"
timing_type = "rising_edge"
timing_sense = "non_unate"
side = ["SE", "D", "SI"]
stimulus = "flop_states"
