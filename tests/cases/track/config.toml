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
name = "track_line"
figure = "tempco.line_error_pct"
max = 1.0
at = {tc = [1, 2]}
unit = "%"

[[spec]]
name = "track_slope"
figure = "reference.slope_error_pct_k"
max = 0.025
at = {tc = 3}
corners = ["hot"]
unit = "%/K"
