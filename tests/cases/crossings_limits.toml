# Made-up limits for the crossings table's tests
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {rscale = 1.2, cscale = 1.2, cwire = 0.15e-15}

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {rscale = 0.8, cscale = 0.8, cwire = 0.15e-15}

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "range_high"
figure = "osc.f_high_ghz"
min = 7.0
unit = "GHz"

[[spec]]
name = "static_phase_error"
figure = "pump.spe_ps"
max = 10
unit = "ps"

[[spec]]
name = "spe_stretch"
figure = "pump.spe_ps"
max = 3
unit = "ps"
stretch = true

[[spec]]
name = "lock_typical"
figure = "loop.held_cycles"
min = 20
unit = "cycles"
corners = ["tt"]
