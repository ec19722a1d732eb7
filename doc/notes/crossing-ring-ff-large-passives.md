# Ring: drift margin just below zero at ff with large passives

At ff models, 0.735 V and -40 C with rscale and cscale at 1.2, the oscillator bench's drift margin is -0.17% (band 14, row drift_margin, limit at least 0). This is a schematic result, from the crossing run of the oscillator bench with its windows lengthened (ff with passives 20% high). The other rows of the bench are met there: bands from 1.67 to 9.20 GHz and at least 17.5% of overlap.

| Figure | ff corner (passives 0.8, band 40) | ff, passives 1.2 (band 14) |
|---|---|---|
| Centre frequency | 5.10 GHz | 5.06 GHz |
| Oscillator supply current, -40 to 125 C | +8.8% | +7.6% |
| Band centre, -40 to 125 C | +5.5% | +7.3% |
| Band centre, 0.665 to 0.735 V | 0.4% | 0.7% |
| Tuning left after a search | 8.8% | 7.8% |
| Drift margin | 2.9% | -0.17% |

## Cause

At ff the compensated ring current still rises by about 8% from -40 to 125 C, which the bias's balance between the ss and ff corners leaves there. A band follows its current fully where the bank's ideal capacitors carry the node, and less where the devices' own capacitance does, because that part slows when hot. With cscale at 1.2 the bank is a larger share of every band's node, and the bands that serve 5 to 7 GHz are now the fast codes 5 to 14. Band 14 therefore follows 7.3% of the current's 7.6%, against 5.5% at the ff corner, and the drift of 7.3% plus 0.7% passes the 7.8% of tuning left.

## Proposed fix

Less temperature rise of the ring current at ff (about 1 point less leaves a margin), for example by moving the balance of the bias's rising and falling shares toward ff, which the ss crossing with small passives must be rechecked against. More tuning a band would also do. The row must be rerun at this crossing and at the ss corner after either.
