# Made-up configuration for the margins table's tests
include = "tests/cases/wires_limits.toml"
name = "dahtex"

[[bench]]
name = "loop"
command = "python3 bench/loop.py"

[[bench]]
name = "osc"
command = "python3 bench/osc.py"

[[bench]]
name = "logic"
command = "python3 bench/logic/run.py"
no_corners = "the RTL simulation does not depend on the analog corner"

[[spec]]
name = "drift_margin"
figure = "osc.drift_margin_pct"
min = 0
unit = "%"
