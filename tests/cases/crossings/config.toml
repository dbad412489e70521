kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "cold"
process = "ss"
vdd = 3.0
temp = -40

[[corner]]
name = "hot"
process = "ff"
vdd = 3.6
temp = 85

[[spec]]
name = "loop"
figure = "loop.margin_db"
min = 3
unit = "dB"

[[spec]]
name = "compliance"
figure = "compliance.fs_shift_lsb"
max = 0.5
unit = "LSB"
