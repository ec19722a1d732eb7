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

## Attempts

Each attempt was run in its own copy of the tree, with the corner's entry in the limits file set to the crossing. Every run at this crossing sizes its windows from the ss fit with periods 1.4 times longer, as the crossing run with lengthened windows did. The quick probe ran only bands 0 to 20, so its drift margin covers the serving bands inside that range, and of its range only the highest frequency (band 0) is shown. All results are schematic.

| Attempt | Change | Run | drift_margin_pct (band) | Tuning left, temperature, supply at that band | overlap_min_pct | f_low_ghz | f_high_ghz | supply_ring_ua |
|---|---|---|---|---|---|---|---|---|
| none | as designed | crossing | -0.17 (14) | 7.8, 7.3, 0.7% | 17.48 | 1.67 | 9.20 | 1156 |
| 1 | ring stage devices 840 fins, floor and floor diode at three times the fins | crossing, bands 0 to 20 | -2.69 (5) | 7.66, 10.02, 0.33% | | | 6.18 | 1220 |
| 2 | floor and floor diode at three times the fins (1260 and 36) | crossing | +0.10 (15) | 7.44, 6.94, 0.40% | 16.51 | 1.74 | 9.40 | 1193 |
| 3 | Rctat 26.8 kOhm (from 27.5) | crossing | +0.56 (16) | 7.35, 6.39, 0.40% | 16.48 | 1.75 | 9.44 | 1202 |
| 3 | same | ss corner | 1.47 (6) | 5.22, 3.34, 0.41% | 9.12 | 1.91 | 9.04 | 1302 |
| 3 | same | tt corner | 4.19 (26) | 8.12, 2.86, 1.07% | 12.82 | 2.50 | 11.07 | 1515 |
| 3 | same | ff corner | 3.79 (43) | 8.48, 4.56, 0.13% | 14.54 | 3.44 | 13.23 | 1844 |
| 3 | same | slow, cold crossing (ss, 0.665 V, -40 C, passives 1.2) | 0.70 (7) | 5.52, 2.74, 2.08% | 10.21 | 1.87 | 9.85 | 1273 |
| 3 | same | fast, hot crossing (ff, 0.665 V, 125 C, passives 0.8) | 2.23 (46) | 6.69, 3.79, 0.66% | 10.80 | 3.73 | 12.49 | 1906 |
| 3 | same | ss crossing with passives 0.8 | -11.43 (21) | 2.88, 9.35, 4.96% | 5.08 | 3.42 | 11.46 | 1875 |

Attempts 1 and 2 are the headroom changes made for the ss crossing with small passives (see the note on that crossing), run here to see what they cost. The wider ring of attempt 1 loses the range here, while the floor at a third of its density (attempt 2) brings this crossing to +0.10% by itself but leaves the ss crossing at -6.7%. Attempt 3 lowers Rctat, which raises the falling share. In operating points of the bias and V2I with IRING held at 0.40 V it takes the ring current's rise from -40 to 125 C from 2.3% to 1.1% at this crossing and from 5.3% to 4.2% at the ff corner, and the ss corner's fall from 1.4% to 2.2%. The ring current rises by 3 to 4% at every corner and the pump reference is unchanged.

Attempt 3 meets the drift margin at this crossing and at the three corners, with the other rows of the oscillator bench met. Its cost is 0.64 points of the ss corner's margin (2.11% before, at band 6), 0.90 points at the slow, cold crossing (1.60% before) and 1.06 points at the ss crossing with small passives, which it leaves missed. The fast, hot crossing gains 0.40 points (1.83% before). The model bench was not run on it, so the calibration, the loop's figures and the noise at the higher ring current are unchecked.
