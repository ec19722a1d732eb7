# Loop bench: a start-up DIV edge pumped the control

The first closed-loop runs (the behavioural loop first, then transistors) started with DIV already high or rising at t = 0. The PFD took that as a DIV edge, so DN stayed on until the first REF edge, and the control moved by several hundred millivolts before the loop had started.

Cause: with `uic`, and in the behavioural deck with a divided phase that began in its high half cycle, the divider's output rose during the first picoseconds.

Fix: the behavioural divider now starts low and rises first 200 ps after REF. The transistor bench solves the operating point with the counters held in state 100, just after DIV's rising edge, and the PFD clear. DIV's first edge then comes about one reference period later, and REF is placed 200 ps ahead of it, at the time that the 10 ns timing run finds. Held in state 000 instead, DIV rose on the first PRE_OUT edge, 116 ps after the start at ss, which left no room for REF ahead of it.
