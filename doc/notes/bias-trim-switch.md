# Bias: the supply trim's enable switch moved the band

The supply trim's resistor first went to VDD through a 16-fin NMOS switch on EN. With the trim tuned without a switch, the switch moved band 21 at -40 C from 6.06 to 6.32 GHz (oscillator bench deck, tt, schematic), and after Rtrim was lowered to make up for it the ss corner's temperature move grew from 0.6% to 3.0%.

Cause: the switch passes about 0.3 V with 0.4 V of gate drive, so its on-resistance is a sizable and temperature-dependent part of Rtrim.

Fix: a 64-fin switch, with Rtrim at 8.2 kOhm. With Rctat at 25 kOhm, band 21 then moves 0.09%, 0.93% and 0.19% over -40 to 125 C at tt, ss and ff (oscillator bench deck at each corner's supply and passives).
