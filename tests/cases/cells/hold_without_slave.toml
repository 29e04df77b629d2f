# Positive-edge D flip-flop with an inverted output
name = "DFFHQNx1_ASAP7_75t_R"
family = "SEQ"
template = "delay_template_7x7"
deck = "flop_clk_to_q.sp"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "QN"
direction = "output"
function = "IQN"

[ff]
iq = "IQ"
iqn = "IQN"
clocked_on = "CLK"
next_state = "D"

[[arc]]
related = "CLK"
output = "QN"
timing_type = "rising_edge"
timing_sense = "non_unate"
side = ["D"]
stimulus = "flop"

[[constraint]]
pin = "D"
related = "CLK"
kinds = ["setup_rising", "hold_rising"]
