# Half-cycle paths from the DIV count sample

The routed logic misses setup at the slow corner by 98 ps (flow bench, slow corner with the 5% derate, on the routed database with its extracted parasitics). It fails at 85 endpoints (total -5.0 ns), and every failing path starts at `counter.sample_held` and ends in the lock detector (`lock_detect.lock_anchor`, `lock_detect.streak_anchor`) or the band search (`sequencer.band`, `sequencer.best_count`, `sequencer.best_distance`). The fast corner has 0.78 ns of setup slack and both corners meet hold.

The cause is in the RTL. `sample_held` in the DIV count is clocked on REF's falling edge, like `sample`, so the Gray-to-binary conversion, the window subtraction and the comparisons behind it all have half a REF period (2 ns). At the slow corner the conversion alone takes about 0.6 ns and the whole path about 2.1 ns. The flow's own repair stopped at -88 ps after global routing, before the derate.

The fix is to clock `sample_held` on REF's rising edge and keep `sample` on the falling one. The registers on REF's rising edge then see exactly the same count as before, taken 1.5 REF periods earlier, while the conversion and the arithmetic get a whole period. `sample` still has half a period (2 ns) to settle before `sample_held` takes it. The change is made in the DIV count. The logic bench passes with it (no failures, RTL on Verilator around the model) and the reset test still finds no unknown output. The flow's figures with it are those of the flow bench in the results.
