# Ring: band centre over temperature and supply

The ring is current-fed, so its band centre at a fixed code follows the ring current. The first bias fed the floor from the beta multiplier, whose current rises with temperature, and band 21 ran at 5.34, 6.235 and 7.34 GHz at -40, 25 and 125 C (tt, 0.7 V, common mode). After the ring and V2I were scaled 3.5 times for about 1 mW, the same bias still moved band 21 by 8.3% over temperature and 7.7% from 0.665 to 0.735 V (oscillator bench deck, tt).

## How the floor is compensated

The floor diode in the bias now carries the sum of two currents, less a trim current:

| Share | Source | From -40 to 125 C (tt) |
|---|---|---|
| rising | PMOS copy of the beta multiplier, 9/4 of its current | +70% |
| falling | PMOS copy (5.5 times) of a Vgs over Rctat, with a 160-fin rvt device at about 0.06 uA a fin | -23% |
| trim | (VDD - Vgs)/Rtrim, taken out of the sum | rises with VDD and with temperature |

The trim is there because the V2I's halves see VDD/2 on both sides and add about 68 uA at tt from 0.665 to 0.735 V, and the mirrors' drains follow VDD. Taking a current that rises with VDD out of the sum cancels that, and because its Vgs falls when hot it also adds to the falling share.

## How the ratio was found

At a fixed current the scaled ring slows by 5.4% from -40 to 125 C at band 21 (tt), so its current has to rise by about that much. We ran operating points of the bias and V2I with IRING held at 0.40 V at -40, 25 and 125 C and at 0.665, 0.7 and 0.735 V, over a grid of copy sizes and Rtrim, and kept the points where IRING rose about 5.7% and stayed flat with VDD. The oscillator bench's deck at band 21 then set Rtrim (with the enable switch in place). With Rctat at 25 kOhm it gave a move of 0.09%, 0.93% and 0.19% over temperature and 0.01%, 0.94% and 0.53% over supply at tt, ss and ff.

The bench's drift rows then showed that the move depends on the band. Bands with less bank capacitance slow down when hot against bands with more (1 to 2 points of move per GHz of centre), and each corner serves 5 to 7 GHz from other codes (6 to 17 at ss, 12 to 25 at tt, 22 to 41 at ff). The fast codes that serve at ss therefore fall with temperature and the slow codes that serve at ff rise. Rctat was raised from 25 to 27.5 kOhm to balance the worst band at ss against the worst at ff. That also lowered the ring current by about 10%, so the trim now slightly overcorrects the supply.

## Residual drift

From the oscillator bench at each corner (its own process, supply and passives), over the bands that serve 5.0 to 7.0 GHz:

| Corner | Temperature move | Supply move | Least drift margin (band) |
|---|---|---|---|
| tt | 1.34 to 3.72% | 1.32 to 1.43% | 3.41% (24) |
| ss | 0.11 to 2.41% | 0.62 to 1.07% | 2.11% (6) |
| ff | 3.70 to 5.53% | 0.39 to 0.44% | 2.92% (40) |

The spread along the bank is now the larger part of the drift. A ring whose node capacitance is less device-dominated at the fast codes would shrink it.
