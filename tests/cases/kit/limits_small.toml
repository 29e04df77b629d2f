# Two corners and one cell.
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.63
temp = 125
unlike_kit = "125 C is not a kit temperature"

[library]
cells = ["DFFHQNx1_ASAP7_75t_R"]
