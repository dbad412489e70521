[[spec]]
name = "noise"
figure = "noise.density_pa"
max = 30
unit = "pA/rtHz"
about = "output noise at |code| 255"

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 1
samples = 30
unit = "LSB"

[[spec]]
name = "model_yield"
figure = "model.inl_yield_pct"
min = 99
stretch = true

[[cell]]
name = "alec_sinks"
layout = "build/gds/alec_sinks.gds"

[[cell]]
name = "alec_core"
layout = "build/gds/alec_core.gds"

[[cell]]
name = "alec_bias"
