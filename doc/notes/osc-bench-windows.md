# Oscillator bench: transients too short at the fast band

The oscillator bench sized each transient from the corner speed ratios of the frequency plan (1.55 at ff, 0.68 at ss, in Dahtex architecture, Budgets) and missed edges in band 0 at ff. With windows sized from the measured ratios, band 0 at ss still failed.

Cause: the ring needs about a nanosecond to leave its clamped start, and the measured corner ratios (about 1.25 at ff and 0.87 at ss) differ from those.

Fix: windows from the measured ratios plus a fixed 1 ns allowance for the start.
