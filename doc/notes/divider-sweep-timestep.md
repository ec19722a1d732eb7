# Divider: "timestep too small" in the speed sweep

The frequency sweep at ff stopped at the clock driver's first edges below 8 GHz.

Fix: a maximum step of 2 ps in that bench.
