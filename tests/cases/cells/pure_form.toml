# Inverter asking for the pure form, which is only reported beside
name = "INVx1_ASAP7_75t_R"
family = "INVBUF"
template = "delay_template_7x7_x1"
deck = "inverter.sp"
calibration = true

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!A"

[[arc]]
related = "A"
output = "Y"
timing_type = "combinational"
timing_sense = "negative_unate"
stimulus = "inverter"
form = "pure"
