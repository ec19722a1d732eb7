# Regulator compensation and the rejection rows

The regulator meets its phase margin, start, band-switch and current rows, and misses both rejection rows at every corner: 11.6 / 7.6 / 14.0 dB worst from 100 kHz to 1 GHz against 20, and 14.9 / 8.3 / 21.8 dB at 10 MHz against 30 (tt / ss / ff, ldo bench on a private copy of 6b946f6 with the regulator added, schematic). This note explains why a pass device with 20 mV across it cannot reach them, and lists what we tried.

## Why 20 mV of dropout is not enough

With 20 mV across it the pass device is in triode at every corner, and its gds is close to I/Vds whatever its size. At tt and the top control it carries 3.1 mA with gm 63 mS and gds 116 mS. The kit's slvt device at ss and 125 C gives gds/I of 45 /V at 20 mV, 15 /V at 50 mV, 9 to 10 /V at 70 mV and 4.5 to 5.6 /V at 100 mV (one device, two gate levels, operating point).

The rail is loaded by current sources, so without the loop it follows VDD entirely. For a tone, the rail moves by gds / |gds + jωC + gm·A|, where C is the rail's capacitor and A the amplifier's gain to the pass gate. Two things follow:

- 20 dB at 1 GHz needs ωC ≥ 10 gds, about 185 pF at tt's 116 mS, so the rail's own pole gds/(2πC) cannot lie above about 100 MHz. With our 400 pF it is at 46 MHz.
- Near the loop's unity crossing, gm·A and the capacitor's admittance have similar size, and with a dominant-pole amplifier their phases nearly cancel. The rejection there is about |gds + jωC|/gds times |1 + T|, and |1 + T| is 0.8 to 1.4 for 45 to 90 degrees of margin. To hold 20 dB at that point, the crossing must lie about ten times above the rail's pole, at several hundred MHz, with the amplifier's gain still flat into the pass gate's 0.5 pF or so. At 10 MHz, 30 dB needs |gm·A| ≥ 31 gds, an amplifier gain of about 58 there.

Within the 15% current budget (about 170 µA at ff's least current) the two-stage amplifier crosses at 100 to 200 MHz. Each step of dropout lowers gds, and the same amplifier and capacitor then give more. At 70 mV the pass device's gds would be about 5 times lower (14 dB) and at 100 mV about 9 times (19 dB). That room would have to come from the floor stack and the V2I's output mirror widened together with the ring reference's floor diode, and from the V2I's input device, whose gate follows the pump's VDD/2 from raw VDD.

## What was tried

Each line below changes the design of the time (pass 12000 fins, 400 pF, Miller 2 pF with 10 kΩ, 16-fin tail) as stated. The figures are the worse of the two control limits from bench/ldo_ac.sp run on a modified copy of the block (uncommitted on 6b946f6, schematic). These runs took the averaged ring reference from the shared tree, where it was being reworked at the time, and for the kept design that moved every figure by under 0.2 dB and 0.4 degrees against 6b946f6's own. The last line is the netlist as it stands.

| Attempt | Phase margin, deg, tt / ss / ff | Worst rejection, dB | At 10 MHz, dB | Own current, % at ff |
|---|---|---|---|---|
| Miller 2 pF, 10 kΩ zero (the base) | 86 / 127 / 66 | 10.5 / 5.9 / 14.0 | 12.1 / 6.2 / 19.0 | 10.9 |
| No zero (Miller 2 pF alone) | 37 / 72 / 10 | -4.0 / -1.5 / -9.9 | 6.7 / -0.1 / 16.6 | 10.9 |
| Pass gate following VDD, 1 pF from VDD to the gate | 70 / 119 / 49 | 6.8 / 4.1 / 8.9 | 11.9 / 5.9 / 18.8 | 10.9 |
| Pass gate following VDD, 5 pF | 60 / 107 / 38 | 2.5 / 1.4 / 3.3 | 10.6 / 4.3 / 17.9 | 10.9 |
| Rail 1 nF | 88 / 113 / 78 | 10.7 / 6.0 / 15.2 | 11.8 / 6.0 / 18.8 | 10.9 |
| Rail 200 pF | 76 / 131 / 50 | 8.4 / 5.2 / 10.5 | 12.3 / 6.3 / 19.1 | 10.9 |
| Tail and sink doubled (32 fins) | 73 / 114 / 53 | 13.1 / 7.4 / 16.5 | 15.3 / 7.9 / 22.8 | 19.2 |
| Pass 24000 fins | 69 / 113 / 51 | 9.7 / 6.2 / 11.7 | 14.4 / 7.5 / 21.2 | 10.9 |
| Zero 15 kΩ, Miller 2 pF | 69 / 104 / 49 | 11.7 / 7.5 / 14.2 | 14.4 / 8.1 / 20.8 | 10.9 |
| Zero 20 kΩ, Miller 2 pF | 56 / 88 / 37 | 11.7 / 7.9 / 13.7 | 16.3 / 9.7 / 22.3 | 10.9 |
| Zero 20 kΩ, Miller 1.5 pF | 55 / 88 / 36 | 11.6 / 7.9 / 13.6 | 16.6 / 9.8 / 23.1 | 10.9 |
| Zero 30 kΩ, Miller 3 pF | 38 / 68 / 20 | 10.9 / 7.7 / 12.2 | 19.0 / 12.0 / 24.6 | 10.9 |
| Zero 15 kΩ, Miller 1.5 pF (kept) | 68 / 103 / 49 | 11.6 / 7.5 / 14.1 | 14.9 / 8.3 / 21.8 | 10.9 |

The zero is what makes the rail usable. Without it, the amplifier's phase at the crossing is near -90 degrees and cancels the capacitor, so the rail moved more than VDD between 18 and 56 MHz at every corner. With it, the amplifier looks resistive at the crossing and the dip stays positive. A larger zero buys rejection at ss and at 10 MHz, and it costs margin at ff, where the amplifier is fastest. We kept 15 kΩ with 1.5 pF, which leaves 49 degrees at ff.

Letting the pass gate follow VDD removes only the gm·(1 - k) part of the coupling. In triode gds is larger than gm, so the gain is small, and the capacitor slowed the gate and cost both margin and rejection. A larger rail capacitor moves the dip down in frequency and leaves its depth. More amplifier current helps at every corner but breaks the current row at ff. A wider pass device raises gm/gds a little and costs margin at ff.

We did not try a feed-forward path from VDD to the pass gate with a gain above one. It would cancel the triode coupling only where the gain equals 1 + gds/gm, which is about 1.8 to 6 over the corners and the two currents.
