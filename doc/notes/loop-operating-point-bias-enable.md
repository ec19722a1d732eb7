# Whole loop at ff: the operating point stalled on the bias's enable node

With the compensated bias, the whole loop's deck at ff (loop bench, `make wires` run at 0.15 and 0.30 fF, schematic) stopped before its transient: the operating point failed in gmin and source stepping, with and without the first plain Newton iteration, on "trouble with node xpll.xbias.enb". The held runs and the timing run at the same corner converged.

Cause: the new floor reference and supply trim put three more gates on the bias's EN and ENB nets, and the enable inverter's output is the node on which the stepping gave up. A 20 ps copy of the failing deck converged once ENB was held at its level during the operating point, and only with `noopiter`.

First fix: the loop decks held `xpll.xbias.enb` at 0 V in the operating point, as they already hold the filter, the PFD and the counters. The held run at STEP 0 at ff, which had converged without it, then failed by both methods (rerun of the loop bench at ff, 0.15 and 0.30 fF).

Fix: the bench tries the operating point in turn with the plain first iteration, with `noopiter`, and with each of those and ENB held, and goes on to the next only when the operating point alone failed.

With the operating point converged, the same deck then stopped 7.5 ns into the transient on "timestep too small" at the REF driver's inner node, whichever way the operating point was found and with a wire load on that node. Gear integration and a 2 ps step both passed the first 12 ns (copies of the deck run by hand). The loop decks at ff now take 2 ps steps, and the other corners keep 2.5 ps and trap.

In the `make wires` rerun at ff the plain operating point converged and the 2 ps transient still stopped at 7.48 ns on the same node, so a loop deck whose transient stops on "timestep too small" is now run once more with gear integration, which passed the first 12 ns in the hand runs. Only ff has needed it so far, and the bench says so on its error output when it happens.

The node named in that stop was only the first node of the deck, and gear moved the ring's edges far from trap's. A stopped transient is now run again with lightly damped trap before gear (see the note on the whole loop at ff stopping at a DN edge).
