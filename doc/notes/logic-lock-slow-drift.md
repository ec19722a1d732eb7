# Logic: a steady 0.1% frequency error was declared locked

In the logic bench's case `target_beyond_band_reach_searches_again` (tt plant with the bands moved so that the target sits 0.1% beyond the searched band's reach, N = 25), the sequencer went to LOCKED, lost lock, went back through ACQUIRE to LOCKED, and reached SEARCH only on the second loss within 1 ms, 20.4 us after release. ACQUIRE's 20 us time-out never fired. This was a fault of the RTL's lock rule.

Cause: lock was four 256-cycle windows each within 1 count of REF, with the running sum of the differences steady within 1. A 0.1% error drifts 1.02 cycles in 1024, so the sum moved by 1 and the rule accepted it.

## Attempts

| Attempt | Change to the lock detector | Result of the whole logic bench |
|---|---|---|
| 1 | running sum within 1 over eight windows instead of four | the case passed (never LOCKED, searched again at the 20 us time-out), but lock took twice as long: `lock_with_div_on_ref_edges_over_seeds` failed (not LOCKED 1400 cycles into ACQUIRE), relock after a REF stop took 8.2 us against 4.1, and every bring-up locked 60.2 us after reset against 56.1 |
| 2 | running sum held exactly, over the same four windows | every case passed, this one with ACQUIRE timing out and a new search 20.00 us after release, never LOCKED; a clean DIV still locks within 1026 cycles, and the bring-ups lock 56.1 to 57.2 us after reset |

## Fix

Attempt 2 is kept. In lock every DIV edge sits within picoseconds of a REF rising edge and the count is read on REF's falling edge, 2 ns away, so the phase in whole cycles does not move at all once the loop has settled (within 10 ps in under 2 us, by the relock row). Holding it exactly therefore costs at most one more window, which four of the nine bring-ups took because the pull-in slipped a cycle during the first window. A steady error above 1/1024 (0.098%) slips a whole cycle within the four windows, so it is never declared locked. The case's gap slips 1.023 cycles in 1024, so its margin over the threshold is small, and a smaller error (0.05 to 0.098%) can still qualify at some starting phases. It then loses lock once the phase has moved by 2, and the time-out or the second-loss rule sends it to SEARCH.

The loss rule is unchanged, so the detector keeps one cycle of hysteresis between declaring and losing lock. The frequency-error case now also checks that an error of 0.1% either way from the start never locks. With the old rule it failed on +0.1%.
