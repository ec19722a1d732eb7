# Made-up configuration for the crossings table's tests
include = "tests/cases/crossings_limits.toml"
name = "dahtex"

[[bench]]
name = "osc"
command = "python3 bench/osc.py"

[[bench]]
name = "pump"
command = "python3 bench/pump.py"

[[spec]]
name = "spe_typical"
figure = "pump.spe_ps"
max = 5
unit = "ps"
corners = ["tt"]
