# Pump: common-mode feedback errors

One CMFB sense pair for both outputs read the +-0.125 V differential swing as common mode, and the sinks came out about 30% weak. With the fixed feed at 15/16 of the sink reference, the common mode then settled 80 mV low.

Fix: one sense pair for each output, and a fixed feed of 9/16 with a full-size tail.

## In lock

The sinks reach the outputs only while UP or DN is high, so in lock the common-mode loop acts only in the reset overlap, about 0.5% of each cycle. bench/cp_cmfb.sp used to hold UP and DN on, a state that never lasts, and now runs the pump from the PFD with REF and DIV at 250 MHz and DIV 2 ps late. It starts the filter's common mode 50 mV below VDD/2, at VDD/2 and 50 mV above, and integrates the common-mode charge into the filter over reference cycles 2 to 5. From the line through the three charges and the filter's 32.4 pF a side it prints the share of the error removed each cycle as a time constant in cycles, the level where the CMFB's correction balances the pump's leakage, and the error left 100 and 1000 cycles after a 50 mV step. These last two follow from the time constant and are not simulated cycle by cycle.

At code 12, with a364c2d's cells (schematic, `python3 -m bench.spice bench/cp_cmfb.sp --corner CORNER`):

| Corner | Time constant | Settles at | Error after 100 cycles | After 1000 cycles | CPU |
|---|---|---|---|---|---|
| tt | 2570 cycles | −16.7 mV | 47.5 mV | 28.5 mV | 2.3 min |
| ss | 3357 cycles | +12.1 mV | 48.9 mV | 40.2 mV | 2.0 min |
| ff | 1837 cycles | −18.2 mV | 46.4 mV | 21.4 mV | 2.1 min |

The common mode therefore takes 7 to 13 us to settle and rests 12 to 18 mV from VDD/2. With the dump buffers of 4aa0d54 the time constants were 2178, 2829 and 1550 cycles and the rest levels −17.7, +4.1 and −17.8 mV. The charge is within 6% of a straight line over the ±50 mV (cm_bend).
