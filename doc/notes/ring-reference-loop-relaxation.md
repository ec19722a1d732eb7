# Ring reference: the Vgs loop relaxed with a hold cap on its follower

The ring reference's falling current is the Vgs of Nvgs across the switched capacitor, held by the follower Nfollow as in the old bias's Vgs/R loop. The switched capacitor needs a hold cap on vres, or each phase's charge sharing pulls vres down by most of its value. In a 600 ns switched run without one (tt), vres swung from 0 to 0.34 V every cycle, sense from 0 to 0.70 V, and the ring current settled 26% above the averaged view's.

With a 5 pF hold cap on vres and on the rising core's degeneration node, the averaged view's settle run stopped on "timestep too small" a few nanoseconds after EN rose. With 200 fF on the sense nodes it ran, but the ring current swung between 830 and 1390 uA with a period near 1 us and never settled (averaged view, tt). Both the Vgs loop and the beta multiplier have a positive loop through their PMOS mirror. At DC the resistor on the follower's source (or the degeneration) keeps its gain below one. A hold cap shorts that resistor at high frequency, so the positive loop wins there and the loop relaxes.

## Fix

The rising core (a beta multiplier, then a ΔVgs loop) was dropped, since the balance against the trim left it under 1% of the floor. In the falling loop the feed mirror's gate is filtered (Rffilt 200 kOhm, Cffilt 1 pF, near 800 kHz), below the hold cap's pole (2 pF on vres with the capacitor's 27.5 kOhm, near 2.9 MHz), so the positive loop has no gain where the hold cap acts. Ccfall (0.5 pF on sense) sets the loop's dominant pole. The averaged view's settle run then settles within 1% in 1.51 us at tt (1.0 pF filter at 400 kOhm took 2.2 us, and 2 pF on sense held the start for 0.5 us on the 0.5 uA kick).

## Simulator steps for the switched view

The clock gates stop a transient on "timestep too small" at REF's first edge at any largest step from 20 ps up, with gear or trap, even in a deck of the gates alone. Trap with a 5 ps largest step passed. A switched run from EN's rise to a settled ring current then costs about 4 CPU minutes at tt, so the settle bench starts the switched view from the averaged view's operating point (`.ic` on the reference's nodes and PFLOOR, SETTLE high) and runs 200 ns.
