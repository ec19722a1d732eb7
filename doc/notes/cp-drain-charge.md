# Pump: short pulses carried more than the DC current

The first pump switched its sources off between pulses. With the switch open, each source's drain and its self-cascode middle node ran to the rail, and every pulse first dumped that charge into the filter before the source settled to its current. bench/cp_slope.sp (offsets of -100, -20, 20 and 100 ps, code 16, no differential preset) gave a charge slope of 1.56, 1.45 and 1.62 times the DC current at tt, ss and ff, and between the two inner offsets alone 1.8, 1.6 and 2.0 times.

Fix: the four sources never switch off. Each has a second switch, driven by the opposite phase, that steers its current into a dump node while its pulse is low. A unity-gain buffer holds each dump node at its output's voltage (dumpp at OUTP, dumpn at OUTN), so a source's drain moves only by the buffer's offset of a few millivolts when the pulse starts. Each dump node takes one source and one sink, so their currents cancel between pulses, and a 1 pF capacitor carries the other source during a pulse.

The same deck then gave these figures at code 16, the slope being the least-squares line through the four offsets.

| Corner | Preset | Slope | DC current | Ratio |
|---|---|---|---|---|
| tt | 0 | 74.8 uA | 77.1 uA | 0.971 |
| tt | +0.1 V | 74.9 uA | 76.9 uA | 0.974 |
| tt | -0.1 V | 74.9 uA | 77.7 uA | 0.964 |
| ss | 0 | 64.9 uA | 66.3 uA | 0.980 |
| ss | +0.1 V | 64.8 uA | 65.9 uA | 0.983 |
| ss | -0.1 V | 64.8 uA | 66.6 uA | 0.973 |
| ff | 0 | 92.7 uA | 96.4 uA | 0.962 |
| ff | +0.1 V | 93.0 uA | 96.3 uA | 0.965 |
| ff | -0.1 V | 92.9 uA | 97.5 uA | 0.953 |

Note that the slope between the two inner offsets alone is still about 6% below the DC current (72.3 uA at tt), so the charge of a pulse of 25 to 45 ps is not yet quite proportional to its width.
