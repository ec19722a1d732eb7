# Transistor run: REF placed against the held run's DIV edge

The first transistor run from lock at tt (loop bench, schematic) placed REF 10 ps ahead of DIV's first edge as the held run at STEP 0 had found it, moved for the preset's frequency. Its first phase error was 182 ps in place of 10 ps, so the run pulled in the whole way, DIV's mean period came 0.48% short of REF's and the count check failed. The spur over those ten cycles was -27.8 dBc.

Cause: the ring starts from the same kick in both runs, but with HOLD set and the ladder on the filter its first DIV edge came at 3.659 ns, and without HOLD at the preset at 3.829 ns, about one output cycle later.

Fix: the transistor run is preceded by a 5 ns timing run of the same deck from the same preset with REF held low, as the whole loop's run has, and REF is placed against DIV's first edge in that run.
