# Oscillator bench: windows too short at ff with large passives

The oscillator bench stopped at ff models, 0.735 V and -40 C with rscale and cscale at 1.2 (crossing run of the oscillator bench, ff with passives 20% high). From band 20 on at -250 mV the transient ended before the eighth rising edge, so `meas ... rise=8` failed and the decks had no frequency to print. This is the bench's, not the schematic's.

Cause: each transient is sized from a cubic fit of the corner's own periods over the band, and it allows 0.78 of the fitted frequency. The fit for ff was made at the ff corner's passives (0.8), and with passives 1.2 the ring runs at about half of it (band 16 at -250 mV ran at 4.04 GHz, where the fit puts its centre at 8.2 GHz). The ring is slower there than at the ss corner.

Fix: the crossing runs repeat this bench with a copy whose ff fit is the ss fit with periods 1.4 times longer, and the first run stays on record. For the bench itself we propose sizing the windows from the corner's fit scaled by the header's rscale times cscale over the corner's own, or falling back to a longer window where a deck's first pass finds no eighth edge.
