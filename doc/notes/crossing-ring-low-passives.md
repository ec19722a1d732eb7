# Ring: slow devices with small passives run the floor source out of headroom

At ss models, 0.665 V and 125 C with rscale and cscale at 0.8, the oscillator bench's drift margin is -10.4% (band 20, row drift_margin, limit at least 0). The model bench at the same crossing stops before any figure, because the held count difference of band 38 is 178 against 338 nominal, below the 0.6 that sets CAL_FAIL. Both are schematic results, from the crossing runs of the oscillator and model benches (ss with passives 20% low).

| Figure (band 20, common mode) | ss corner (passives 1.2, oscillator bench at 0.15 fF) | ss, passives 0.8 |
|---|---|---|
| Oscillator supply current | 1271 uA | 1844 uA |
| Centre frequency | 4.54 GHz | 7.05 GHz |
| Move from 0.665 to 0.735 V | 0.8% (band 10) | 4.7% |
| Move from 125 to -40 C | 0.5% (band 10) | 8.7% |
| Kvco over frequency, bands near 5 GHz | 0.35 /V | 0.20 /V |
| Tuning left after a search | 6.0% (band 10) | 3.0% |
| IRING, cycle average | 0.390 V | 0.452 V |
| Headroom above IRING for the floor and V2I sources | 0.275 V | 0.213 V |

## Cause

The ring's current follows the bias's resistors, and its beta-multiplier share goes as 1/R² while the Vgs/R share and the trim go as 1/R. With every resistor 20% low the oscillator draws 1.45 times the ss corner's current at the lowest supply. The ring's stages set IRING from that current, and IRING rises from 0.390 to 0.452 V (band 20, averaged over the timed cycles of the same deck, rerun with IRING probed). That leaves 0.213 V for the stacked floor source and the V2I's PMOS, which then leave saturation. The ring's current is no longer set by the bias but by the supply less IRING, and the oscillator's supply current rises 10% from 0.665 to 0.735 V (to 2033 uA), where a current source would hold it. Three more figures point the same way. The frequency follows the supply six times more than at the ss corner, the relative tuning from the V2I falls to about 0.6 of its ss value (which is the count difference that the calibration rejects), and heat slows the ring by 8.7%, as the mobility of an unstarved stage would, while the supply current moves only 2.7%. The compensation was balanced for a current-fed ring, so it cannot cancel that.

The slow and cold crossing (passives 1.2) and the fast, hot crossing at 0.665 V (passives 0.8 with fast devices) keep a positive margin (1.6% and 1.8%), so the miss needs the slow devices and the small resistors together.

## Proposed fix

The floor source and the V2I's outputs need their headroom above IRING at about 1.5 times the ss current, at 0.665 V and 125 C. Wider ring stages would hold IRING near 0.39 V at that current. Another way is to take the beta-multiplier share from a current that follows 1/R, so the ring current spreads as the passives do (±20%) and the bank keeps the bands in place. A check for either is the oscillator bench's supply move at this crossing, which should come back near the ss corner's 1%.

## Attempts

Each attempt was run in its own copy of the tree, with the ss corner's entry in the limits file set to the crossing. A quick probe ran only a range of bands (`--bands`), so its drift margin covers the serving bands inside that range and can only be higher than the full bench's, and its range and overlap figures are left out except the highest frequency of a run that includes band 0. All results are schematic.

| Attempt | Change | Run | drift_margin_pct (band) | Tuning left, temperature, supply at that band | overlap_min_pct | f_low_ghz | f_high_ghz | supply_ring_ua |
|---|---|---|---|---|---|---|---|---|
| none | as designed | crossing, every band | -10.37 (20) | 3.0, 8.7, 4.7% | 5.37 | 3.38 | 11.38 | 1845 |
| 1a | ring stage devices 448 fins (from 336) | crossing, bands 17 to 23 | -5.95 (20) | 4.10, 6.41, 3.63% | | | | 1922 |
| 1b | ring stage devices 672 fins | crossing, bands 17 to 23 | -2.16 (17) | 5.00, 4.20, 2.96% | | | | 1986 |
| 1c | as 1b, floor and floor diode at twice the fins (840 and 24) | crossing, bands 17 to 23 | -0.78 (18) | 4.82, 3.46, 2.13% | | | | 2058 |
| 1d | as 1b, floor and floor diode at three times the fins (1260 and 36) | crossing, bands 15 to 25 | -0.33 (19) | 4.74, 3.14, 1.94% | | | | 2084 |
| 1e | as 1d with ring stage devices 840 fins | crossing, bands 15 to 25 | +0.20 (15) | 4.76, 2.59, 1.96% | | | | 2102 |
| 1e | same | ff crossing with passives 1.2, bands 0 to 20 | -2.69 (5) | 7.66, 10.02, 0.33% | | | 6.18 | 1220 |
| 2 | floor and floor diode at three times the fins, ring as designed | crossing, every band | -6.73 (23) | 2.79, 6.87, 2.65% | 4.38 | 3.58 | 11.90 | 1983 |
| 3 | Rctat 26.8 kOhm (from 27.5) | crossing, every band | -11.43 (21) | 2.88, 9.35, 4.96% | 5.08 | 3.42 | 11.46 | 1875 |

Attempt 1 lowers IRING at a given current by widening the four devices of every ring stage, with the bank unchanged. Attempts 1c to 1e and 2 keep the floor mirror's ratio of 35 but run it at a lower current density, for less drain-source voltage in saturation. Attempt 3 is the rebalance made for the ff crossing with large passives (see the note on that crossing), run here to see what it costs.

Before the bench runs we took operating points of the bias and V2I with IRING held. At 0.40 V the ring current at this crossing is 1.56 times the ss corner's, and a current that followed 1/R exactly would still give 1.50 times, so taking the beta multiplier's share from a current that follows 1/R would not bring the headroom back. With IRING held at 0.39 V the crossing's current rises 6.6% from 0.665 to 0.735 V against 0.1% at the ss corner. Of the 104 uA that it gains, 73 uA come from the V2I's two halves and 31 uA from the floor. The trim was set for the floor to fall there by about what the halves gain, but at 0.665 V the floor's stacked pair has only 73 and 143 mV across its two devices (IRING at 0.45 V), so the extra supply first restores its own current. With the floor of attempt 2, changing the mix of the rising and falling shares (Nptata and Nptatb from 9 to 13 fins, Rctat from 27.5 to 21.5 kOhm) moved every corner's temperature slope together. The crossing's current kept a slope from -40 to 125 C about 2.5 points below the ss corner's, and the ff crossing's about 3.5 points below the ff corner's, in every case.

## What limits it

A wider ring is the only change whose probe came above zero here (+0.20% over bands 15 to 25, which the full bench can only lower), and it needs 2.5 times the stage width. The added device capacitance then drops the ff crossing with large passives to a highest frequency of 6.18 GHz (range_high needs at least 7 GHz) and its drift margin to -2.7%, because the fast codes there are carried by the devices' own capacitance. A floor at a third of its current density alone recovers only 3.6 points. Meeting both crossings would need the floor and the V2I to stay in saturation with about 0.21 V above IRING at 1.5 times the ss current, which none of the sizes tried here reached, or a ring current that spreads less than 1/R with the passives.
