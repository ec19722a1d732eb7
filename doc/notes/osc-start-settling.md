# Oscillator bench: the ring timed before it had settled

The oscillator bench timed CLKOUT from its fourth to its eighth rising edge, about 0.4 to 3 ns after the kicked start. Long runs of the same deck showed that two things still drift then, and the bench read the bands up to 0.8 % below the ring's settled frequency.

## What drifts

CLKOUT lags the ring while the output buffer's AC-coupled input finds its trip point. The 2 fF coupling capacitor and the 1 MOhm feedback resistor settle over nanoseconds (the sense node fell from 0.45 V to 0.34 V over 5 ns, band 63 at -250 mV, tt), and every CLKOUT period is longer than the ring's while it does. The ring's own output is not affected.

The ring itself ran fast. The kick holds R2 at 0.4 V in the operating point, while the far plates of the band capacitors behind open switches sit at 0 V, because the off switch is their only DC path. When R2 falls, the plates of that stage go 0.3 V below ground and pump back only through the switches in weak inversion. Fitted as plate = k * R2 + offset, the offset was -298 mV over the first 0.3 ns, -212 mV between 0.5 and 1 ns and still -136 mV between 7 and 8 ns (band 0 at +250 mV, tt), against -1 mV in the other two stages, whose outputs start low. Band 63 has every switch closed and showed no such drift.

The two drifts have opposite signs, so the old figure's error changed along the bank.

## Fix

In the deck, the kicked stage's far plates start at the kick's 0.4 V where their switch is open (`.ic` from the band's bits). The ring is timed at RINGOUT, at half its mean supply (V(IRING)), over two periods between crossings of the same direction, from the first crossing after 0.25 ns. With the plates precharged, RINGOUT's period stayed within 0.005 % from 0.7 ns to 5.7 ns (band 20 at 0 V, tt), and by 0.25 ns IRING has settled to within 0.1 % of the frequency (band 0 at +250 mV, tt and ss).

## Check against long runs

The reference is the new deck at 1 ps steps at most, timed over about 3 ns from 1 ns (schematic, tt). The bench figures are from `signoff sim signoff/dahtex.toml osc --corner tt -j 1`, the old bench on revision 5c71b69 and the new one on revision 9d7fd3b.

| Band | Control (mV) | Reference (GHz) | Old bench (%) | New bench (%) |
| --- | --- | --- | --- | --- |
| 0 | -250 | 9.2120 | +0.07 | -0.060 |
| 0 | 0 | 10.1160 | -0.30 | -0.069 |
| 0 | +250 | 10.9565 | -0.49 | -0.061 |
| 21 | -250 | 4.9600 | -0.48 | -0.073 |
| 21 | 0 | 5.5386 | -0.50 | -0.082 |
| 21 | +250 | 6.0981 | -0.47 | -0.094 |
| 40 | -250 | 3.3897 | -0.69 | -0.039 |
| 40 | 0 | 3.7876 | -0.74 | -0.050 |
| 40 | +250 | 4.1714 | -0.77 | -0.070 |
| 63 | -250 | 2.4457 | -0.69 | -0.013 |
| 63 | 0 | 2.7321 | -0.77 | -0.027 |
| 63 | +250 | 3.0068 | -0.82 | -0.032 |

Over all 30 reference points (bands 0, 8, 16, 21, 24, 32, 40, 48, 56 and 63 at the three controls), the old bench was off by up to 0.82 % and the new one by up to 0.094 %, always low. What is left is mostly trap's error at about 50 steps a cycle against the reference's 100 and more. The same check at ss, over bands 0, 10, 21, 40 and 63 at the three controls against the new bench on 9d7fd3b, found the old bench up to 1.31 % low and the new one up to 0.164 % low. The old bench's gain (kvco) of band 0 was 3.4 % low, because its error differed between the control limits.

## The buffer's supply

The output buffer's supply settles with its input. At ss it drew about 70 uA over 0.3 to 0.8 ns and about 110 uA from 1 ns on (band 10 at 0 V), so the short windows read it at half its value. The bench reads both supplies (supply_ring_ua, supply_outbuf_ua) in one more transient of the band nearest 6.25 GHz at the common mode, over eight periods from the first crossing after 2 ns.
