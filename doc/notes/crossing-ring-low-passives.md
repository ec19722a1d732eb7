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
