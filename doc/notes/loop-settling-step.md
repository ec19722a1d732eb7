# Settling run: "timestep too small" at steps above 2.5 ps

The settling run (bias, PFD, pump and filter on transistors, ring and divider behavioural) takes about 1.7 CPU seconds a nanosecond at tt with a 2.5 ps largest step, so its 80 reference cycles take about 9 minutes. With the ring behavioural nothing in the deck runs faster than the PFD's and the pump's edges, so we tried larger steps to shorten it.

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

Fix: the settling run keeps the whole loop's 2.5 ps step (2 ps at ff) and its retries. Most of its time is spent evaluating the transistors' models (17.4 s of 19.6 s in a 13 ns run), which the step sets.
