# Ring reference: the old core's triode feed had been part of the temperature balance

The second attempt kept Nvgs at 7 lvt fins, took the follower to 96 fins, and scaled both switched capacitors and their resistors by 0.977 (Cfall 100.1 fF, Ctrim 174.9 fF, Rfall 267 kΩ, Rtrim 5.12 MΩ), so that the ss current was back at its old value (1977 against 1980 µA in the settle bench's final operating point at ss). Every device kept its 50 mV on the rail, and ring_headroom at ss was 73.5 mV against 73.3 before. The oscillator bench at ss still gave a drift margin of 3.60% against 4.10% (`signoff sim signoff/dahtex.toml osc --corner ss` in private copies of 6b946f6, schematic). In the worst band (19) the ring now ran 2.31% faster at -40 °C than at 125 °C, against 1.86% before, while its supply move (1.84 against 1.78%) and its tuning were nearly the same.

The current's slopes had been compared at 0.7 V, where they matched. The drift runs take temperature at the corner's own supply, 0.665 V at ss, and there the old core's Nffeed sat in triode when cold. That held the old cold current down, and it had become part of the balance against the ring's own drift. In operating points at the drift runs' conditions (control at the middle, IRING at 0.39 V, on VDD), the current's change from -40 to 125 °C went from -1.84 / -1.12 / +0.95% to -2.59 / -1.74 / -0.09% at tt / ss / ff.

## Fix

A smaller trim. With Ctrim at 157 fF and Cfall at 96 fF (Rfall 267 kΩ, Rtrim 5.7 MΩ), the change from -40 to 125 °C is -1.99 / -1.47 / +0.72% at tt / ss / ff. The supply slope rises by about 1 to 1.3 points at every corner, which helps ss and tt, where the ring slowed with the supply, and costs ff, where it sped up. See the note on the ring reference's headroom for the oscillator bench's figures.
