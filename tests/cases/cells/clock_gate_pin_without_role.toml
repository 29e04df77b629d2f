# ICGx2 with SE given no clock-gate role
name = "ICGx2_ASAP7_75t_R"
family = "SEQ"
template = "delay_template_7x7"
deck = "sequence.sp"
clock_gating_integrated_cell = "latch_posedge_precontrol"

# output stage sized for twice the loads of the x1 grid (1.44 to 92.16 fF)
load_scale = 2.0

[[pin]]
name = "ENA"
direction = "input"
role = "clock_gate_enable_pin"

[[pin]]
name = "SE"
direction = "input"


[[pin]]
name = "CLK"
direction = "input"
clock = true
role = "clock_gate_clock_pin"

[[pin]]
name = "GCLK"
direction = "output"
role = "clock_gate_out_pin"
state_function = "CLK & IQ"

[latch]
iq = "IQ"
iqn = "IQN"
enable = "!CLK"
data_in = "ENA | SE"

# enabled states for both edges, and the disabled state holding 1 for the fall
[[arc]]
related = "CLK"
output = "GCLK"
timing_type = "combinational"
timing_sense = "positive_unate"
side = ["ENA", "SE"]
stimulus = "clock_gate"
