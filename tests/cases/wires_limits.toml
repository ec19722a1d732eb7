# Made-up limits for the margins table's tests: two corners and a row of each kind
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

[[spec]]
name = "band_overlap"
figure = "osc.overlap_min_pct"
min = 3
unit = "%"

[[spec]]
name = "range_low"
figure = "osc.f_low_ghz"
max = 5.0
unit = "GHz"

[[spec]]
name = "bandwidth"
figure = "loop.bw_mhz"
min = 8
max = 16
unit = "MHz"

[[spec]]
name = "lock_typical"
figure = "loop.held_cycles"
min = 20
unit = "cycles"
corners = ["tt"]

[[spec]]
name = "spur_stretch"
figure = "loop.spur_dbc"
max = -35
unit = "dBc"
stretch = true

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["tt"]

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
