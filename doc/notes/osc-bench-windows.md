# Oscillator bench: transients too short at the fast band

The oscillator bench sized each transient from the corner speed ratios of the frequency plan (1.55 at ff, 0.68 at ss, in Dahtex architecture, Budgets) and missed edges in band 0 at ff. With windows sized from the measured ratios, band 0 at ss still failed.

Cause: the ring needs about a nanosecond to leave its clamped start, and the measured corner ratios (about 1.25 at ff and 0.87 at ss) differ from those.

Fix: windows from the measured ratios plus a fixed 1 ns allowance for the start.

Later, with the prescaler on the tap and its 2 ps step limit, the bench took 21 to 36 minutes of one core a corner. The ring leaves the kicked start within 0.25 ns (tt, every band), and the corner ratios vary along the bank (0.70 to 0.78 of typical at ss, 1.05 to 1.32 at ff), so one ratio a corner sized the slow bands at ss only just long enough. The windows now come from a cubic fit of each corner's measured periods over the band, 0.78 of the fitted frequency, four timed periods and a 0.5 ns allowance.
