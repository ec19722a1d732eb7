# Model: a count taken early costs about one count, not a quarter of the step

The logic bench's case that counts 16 cycles after a STEP change, at the slowest passives, was meant to show a wrong ICP. It set the same ICP as the settled count, so the case's expectation was corrected (`doc/notes/logic-kvco-count-before-ladder-settles.md`).

Cause: the ring sees the control at C2's node, which the ladder holds through its own resistance (1.5 kOhm at tt, 1.9 kOhm at ss, from the block run of the hold ladder), while C1 follows through R. The control takes R / (R + ladder), 72% at ss, 73% at tt and 75% at ff, of a step at once, and only the rest settles with (R + ladder) C1. The 27% shortfall in the review's case is that of C1's voltage, not of the control that the ring sees.

Fix: none needed in the logic, which waits 300 cycles. The model keeps the ladder's resistance as measured, so a larger ladder resistance would show in the same case.
