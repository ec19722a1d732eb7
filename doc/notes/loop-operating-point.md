# Whole loop: the operating point did not converge

The operating point of the whole PLL failed (gmin and source stepping both gave up), while each block converged on its own.

Cause: at the operating point the ring sits at its metastable middle, the AC-coupled output buffer sits at its trip point, and the TSPC counters then see a clock at mid level with dynamic nodes that only leakage defines.

Fix: the counters' state nodes (q1b high, q2 low, q3b high) and PRE_OUT low are held as initial conditions, with the ring kick. The operating point then converges in gmin stepping.

Later, with the PFD's arm node also held, the operating point at tt failed again in its first plain Newton iteration, while ss and ff converged. The loop decks now start the operating point in gmin stepping (`noopiter`), which converges at tt.
