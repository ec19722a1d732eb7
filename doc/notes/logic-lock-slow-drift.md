# Logic: a steady 0.1% frequency error is declared locked

In the logic bench, with the target set 0.1% beyond the band's reach so that the control clips, the sequencer went to LOCKED, lost lock, went back through ACQUIRE to LOCKED, and reached SEARCH only on the second loss within 1 ms. ACQUIRE's 20 us time-out never fired.

Cause: lock is four 256-cycle windows each within 1 count of REF, with the running sum of the differences steady within 1. A 0.1% error drifts 1.02 cycles in 1024, so the sum moves by 1 and the rule accepts it.

Not fixed. The case stays in the bench as a listed miss. The sequencer does search again through the second-loss rule, but only after a false LOCKED. A tighter rule (a longer window, or the sum held within 1 over more windows) would reject it, at the cost of a longer lock time.
