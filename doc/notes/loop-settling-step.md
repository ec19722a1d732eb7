# Settling run: "timestep too small" at steps above 2.5 ps

The settling run (bias, PFD, pump and filter on transistors, ring and divider behavioural) took about 1.7 CPU seconds a nanosecond at tt with a 2.5 ps largest step, so its 80 reference cycles took 8.3 minutes. With the ring behavioural nothing in the deck runs faster than the PFD's and the pump's edges, so we tried larger steps to shorten it.

Every larger step stopped on "Timestep too small" within the first 10 ns (10-cycle copies of the deck at tt, by hand):

| Method and largest step | Stop |
| --- | --- |
| trap, 10 ps | 0.805 ns (first REF edge) |
| trap with `xmu=0.49`, 10 ps | 0.805 ns |
| gear, 10 ps | 1.002 ns (first DIV edge) |
| trap, 5 ps | 1.03 ns |
| gear, 5 ps | 4.99 ns (second DIV edge) |
| trap, 4 ps | 2.81 ns |
| trap with `reltol=1e-4`, 5 ps | 8.94 ns |

The default tolerances, `trtol=1`, `itl4=100` and `bypass=1` did not help either, and at 2.5 ps the run had no rejected time point. The ring's phase node was 1 F, which gives a companion conductance of 4e11 S at a 2.5 ps step. It is now 1 pF with its current scaled to match, which left the phase errors unchanged to 0.01 ps over 10 cycles but did not remove the stops.

Cause: the default `chgtol` (1e-14 C) is a hundred times the charge on a 0.15 fF wire at 0.7 V, so the truncation error never held the step on these nodes. The run went into an edge at the full 10 ps, the Newton iteration failed there, and it failed again at every smaller step down to 1e-23 s. Once a stop had begun, more iterations (`itl4=50`) or a wire load on the behavioural DIV source's node changed nothing.

With `chgtol=1e-16` and `trtol=1` the truncation error holds the step below 1 ps through each edge and lets it grow to 10 ps between them. Trap that way finished 10 cycles at tt in 36 s against 83 s at 2.5 ps, but at ff it still stopped at 118.8 ns, on a DIV edge next to a falling REF edge. Gear with the same options finished all 80 cycles at ff, and gear without `trtol=1` stopped at the first DIV edge.

At ff (80 cycles, by hand) gear took 4.3 CPU minutes at a 10 ps largest step and 3.5 at 20 ps, and the two runs' phase errors differ by at most 0.02 ps.

Fix: the settling deck carries `.options method=gear chgtol=1e-16 trtol=1` and a 20 ps largest step. At 10 ps against trap at 2.5 ps at tt (80 cycles, the same preset, schematic), its phase errors differ by at most 0.44 ps, held cycles are 32 against 31, and the run took 4.0 CPU minutes against 8.3. A run that stops all the same is run again without that line at the whole loop's step (2.5 ps, 2 ps at ff), with the whole loop's integration retries, and the bench prints the step that finished as `settling_step_ps`.

In the loop bench on ed39ac0 (schematic) the settling run finished at 20 ps at every corner and took 3.3, 2.3 and 3.0 minutes at tt, ss and ff, with 32, 34 and 38 held cycles. At ff with the wire loads doubled (`--at cwire=0.3e-15`) it also finished at 20 ps, in 3.4 minutes with 37 held cycles. At tt its phase errors differ from the 10 ps run's by at most 0.03 ps.
