# A limits file for a kit that aleff does not support.
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[library]
cells = ["INVx1_ASAP7_75t_R"]
