# Loop bench: the floor filter started at 0 V under uic

With `.tran ... uic` every node without an initial condition started at 0 V. The floor mirror's gate filter (1 MOhm, 4 pF) needs microseconds to charge, so the floor device started fully on, the ring ran far from its band, and DIV gave almost no edges in the first 10 ns.

Cause: the bias is meant to settle before the loop starts, which `uic` skips.

Fix: the transient starts from a solved operating point, with only the filter, three ring nodes (the kick) and the counter state held.
