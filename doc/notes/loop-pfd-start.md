# Loop bench: the PFD started with DN set

With the counters started in state 100 (DIV high), the operating point left the PFD's DN flip-flop set. With REF held low for the timing run, DN pumped the control to -0.26 V in under 2 ns.

Cause: the flip-flop's state node is dynamic with a weak keeper, so the operating point can settle either way with DIV high.

Fix: the bench holds both PFD state nodes low for the operating point, as a reset would.
