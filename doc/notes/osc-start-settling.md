# Oscillator bench: the ring timed before it had settled

The oscillator bench timed CLKOUT from its fourth to its eighth rising edge, about 0.4 to 3 ns after the kicked start. Long runs of the same deck showed that two things still drift then, and the bench read the bands up to 0.8 % below the ring's settled frequency.

## What drifts

CLKOUT lags the ring while the output buffer's AC-coupled input finds its trip point. The 2 fF coupling capacitor and the 1 MOhm feedback resistor settle over nanoseconds (the sense node fell from 0.45 V to 0.34 V over 5 ns, band 63 at -250 mV, tt), and every CLKOUT period is longer than the ring's while it does. The ring's own output is not affected.

The ring itself ran fast. The kick holds R2 at 0.4 V in the operating point, while the far plates of the band capacitors behind open switches sit at 0 V, because the off switch is their only DC path. When R2 falls, the plates of that stage go 0.3 V below ground and pump back only through the switches in weak inversion. Fitted as plate = k * R2 + offset, the offset was -298 mV at the start, -212 mV after 1 ns and still -136 mV after 8 ns (band 0 at +250 mV, tt), against -1 mV in the other two stages, whose outputs start low. Band 63 has every switch closed and showed no such drift.

The two drifts have opposite signs, so the old figure's error changed along the bank.

## Fix

In the deck, the kicked stage's far plates start at the kick's 0.4 V where their switch is open (`.ic` from the band's bits). The ring is timed at RINGOUT, at half its mean supply (V(IRING)), over two periods between crossings of the same direction, from the first crossing after 0.3 ns. With the plates precharged, RINGOUT's period stayed within 0.005 % from 0.7 ns to 5.7 ns (band 20 at 0 V, tt), and IRING settles within 0.05 % of the frequency by 0.3 ns (band 0 at +250 mV, tt and ss).

## Check against long runs

The reference is the new deck at 1 ps steps at most, timed over about 3 ns from 1 ns (schematic, tt). The bench figures are from `signoff sim signoff/dahtex.toml osc --corner tt -j 1`, the old bench on revision 5c71b69 and the new one on revision f60cc8a.

| Band | Control (mV) | Reference (GHz) | Old bench (%) | New bench (%) |
| --- | --- | --- | --- | --- |
| 0 | -250 | 9.2120 | +0.07 | -0.048 |
| 0 | 0 | 10.1160 | -0.30 | -0.055 |
| 0 | +250 | 10.9565 | -0.49 | -0.060 |
| 21 | -250 | 4.9600 | -0.48 | -0.059 |
| 21 | 0 | 5.5386 | -0.50 | -0.064 |
| 21 | +250 | 6.0981 | -0.47 | -0.071 |
| 40 | -250 | 3.3897 | -0.69 | -0.037 |
| 40 | 0 | 3.7876 | -0.74 | -0.048 |
| 40 | +250 | 4.1714 | -0.77 | -0.064 |
| 63 | -250 | 2.4457 | -0.69 | -0.018 |
| 63 | 0 | 2.7321 | -0.77 | -0.027 |
| 63 | +250 | 3.0068 | -0.82 | -0.032 |

Over all 30 reference points (bands 0, 8, 16, 21, 24, 32, 40, 48, 56 and 63 at the three controls), the old bench was off by up to 0.82 % and the new one by up to 0.071 %. What is left is mostly trap's error at about 55 steps a cycle against the reference's 100 and more.
