# Oscillator bench: windows too short at ff with large passives

The oscillator bench stopped at ff models, 0.735 V and -40 C with rscale and cscale at 1.2 (crossing run of the oscillator bench, ff with passives 20% high). From band 20 on at -250 mV the transient ended before the eighth rising edge, so `meas ... rise=8` failed and the decks had no frequency to print. This is the bench's, not the schematic's.

Cause: each transient is sized from a cubic fit of the corner's own periods over the band, and it allows 0.78 of the fitted frequency. The fit for ff was made at the ff corner's passives (0.8), and with passives 1.2 the ring runs at about half of it (band 16 at -250 mV ran at 4.04 GHz, where the fit puts its centre at 8.2 GHz). The ring is slower there than at the ss corner.

The crossing runs repeated this bench with a copy whose ff fit is the ss fit with periods 1.4 times longer, and the first run stays on record.

## Change in the bench

The bench now reads rscale and cscale from the header that its decks run with (signoff's header under signoff, the corner's entry by hand) and compares them with the passives that each corner's fit was made at (1.0 at tt, 1.2 at ss, 0.8 at ff). The ring's capacitors follow cscale and its current follows 1/rscale, each only in part, so the period moves by no more than either ratio alone or their product. The windows are sized for the longest of these factors and the time steps for the shortest. With passives 1.2 at ff the windows are 2.25 times those of the fit, and with passives 0.8 at ss the windows stay as they were while the steps shrink to 0.44 of the fit's, because there the ring runs up to 1.8 times faster than the fit. At a corner's own passives both factors are exactly 1, so the three corners keep their decks.

The crossing runs bear out the bound. Against the same bands at the corner's own passives, the periods were 1.41 to 1.99 times longer at ff with passives 1.2 (bound 2.25) and 0.55 to 0.78 times as long at ss with passives 0.8 (bound 0.44).

A header without exactly one positive rscale and one positive cscale stops the bench.

## Check runs

| Run | Result |
|---|---|
| Every deck of the bench at tt, ss and ff (all bands at the three control offsets, and the drift decks), written before and after the change | 588 decks with identical text |
| Oscillator bench at tt, bands 14 to 18, before and after | identical printout, 66 figures (overlap 17.11 %, 5.317 to 7.260 GHz) |
| Oscillator bench at ff with the header of the ff crossing with passives 1.2, bands 20 to 23 | every band timed at all three offsets, 3.369 to 4.707 GHz, windows 3.76 ns where 1.95 ns had ended too soon |
| The same, bands 60 to 63 | every band timed, 1.680 to 2.268 GHz |

These runs used the present tree, whose bias differs from that of the crossing runs' revision, and the ff frequencies came out 0.4 to 0.6 % above those of the long-windows run.
