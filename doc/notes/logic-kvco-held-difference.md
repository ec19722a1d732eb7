# Logic: the pump code was scaled from a count still running

The first logic bench run at ss and N = 28 set ICP 28 where the calibration model gives 27, with the same count difference (155) read back from MEASURE.

Cause: the scaling took the count difference straight from the DIV counter's live window (STEP 1 count less the count since the STEP 2 window began), and it starts two REF cycles after the window closes. By then DIV had moved on by two counts, so the quotient saw 153. The MEASURE register held the right value, which hid it. At tt the rounding happened to land on the same code.

Fix: the difference is held in a register when the STEP 2 window closes, and both the scaling and MEASURE take it from there. The nine bring-up cases now give exactly the model's arithmetic on the logic's own difference.
