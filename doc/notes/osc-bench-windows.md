# Oscillator bench: transients too short at the fast band

The oscillator bench sized each transient from the corner speed ratios of the frequency plan (1.55 at ff, 0.68 at ss, in Dahtex architecture, Budgets) and missed edges in band 0 at ff. With windows sized from the measured ratios, band 0 at ss still failed.

Cause: the ring needs about a nanosecond to leave its clamped start, and the measured corner ratios (about 1.25 at ff and 0.87 at ss) differ from those.

Fix: windows from the measured ratios plus a fixed 1 ns allowance for the start.

Later, with the prescaler on the tap and its 2 ps step limit, the bench took 21 to 36 minutes of one core a corner. The ring leaves the kicked start within 0.25 ns (tt, every band), and the corner ratios vary along the bank (0.70 to 0.78 of typical at ss, 1.05 to 1.32 at ff), so one ratio a corner sized the slow bands at ss only just long enough. The windows now come from a cubic fit of each corner's measured periods over the band, 0.78 of the fitted frequency, four timed periods and a 0.5 ns allowance.

The fits were made again from the bench's runs of revision 5c71b69 at each corner, because the ring had moved since and the tt fit ran up to 5 % fast. The estimate now also follows the control, 0.36 of the centre a volt, so each transient gets its own step and window. The step allows 5 % above the estimate at 50 steps a cycle and the window 15 % below it, and the window holds 0.25 ns of start and two and a half periods, because the timing starts at the first crossing of either direction (see the note on the start-up drifts). A whole run now holds 70,000, 68,000 and 79,000 time points at tt, ss and ff, against 343,000, 379,000 and 281,000 in the bench of revision 5c71b69 (four periods from CLKOUT's fourth rise, at most 2 ps a step).

| Corner | Revision 5c71b69 (CPU min) | Now (CPU min) | Transients now, with reruns |
| --- | --- | --- | --- |
| tt | 23.3 | 6.7 | 252 |
| ss | 31.2 | 5.8 | 217 |
| ff | 23.1 | 8.2 | 235 |

These are user and system time of `signoff sim signoff/dahtex.toml osc --corner C -j 1` on this machine's 8 cores while other work kept a load of 6 to 9 on them (revision 9d7fd3b at tt and ss and b35bd27 at ff, whose decks at tt and ss are the same). One deck that took 3.84 s at a load near 1 took 4.50 s at a load of 7.5. ff takes longest because of its 2.5 ps limit (see the note on the prescaler's load).
