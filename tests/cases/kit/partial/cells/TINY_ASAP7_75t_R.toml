# Inverter of the partial kit tree's netlist
name = "TINY_ASAP7_75t_R"
family = "INVBUF"
template = "delay_2x2"
deck = "inverter.sp"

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
timing_sense = "negative_unate"
stimulus = "inverter"
