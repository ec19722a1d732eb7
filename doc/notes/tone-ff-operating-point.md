# Tone bench at ff: the toned deck's operating point failed

The first form of the tone bench put two sine sources in series with the loop deck's VDD source, one for each tone, and left the clean deck as the loop bench runs it. At ff (`make tone CORNER=ff`, uncommitted on 6b946f6, schematic) the clean deck's operating point converged with `noopiter`, but the toned deck's failed by all four of the loop bench's retries, the last two with the bias's enable node held. Its log ended on "Timestep too small; initial timepoint: trouble with node xpll.xbias.enb", the node on which the whole loop's operating point is known to stall at ff. At tt the toned deck had already needed `noopiter` where the clean one did not.

## Cause

Both sources are zero at the start, so the two decks pose the same operating point. The series sources add two nodes and change the matrix's order, though, and with the bias's enable node as marginal as it is at ff, that was enough to send Newton elsewhere. A different retry in each run would also start them from slightly different states.

## Fix

Both tones are now a single PWL on the existing VDD source, with a point every 0.25 ns, so the toned deck has exactly the clean deck's nodes and its value at the start is VDD. The piecewise-linear tone is within 0.04% of the sine at 34 MHz. The series form had given 42.35 and 17.19 ps at tt and 41.70 and 17.29 ps at ss, and it checked to 0.001 ps with its sources at zero amplitude.
