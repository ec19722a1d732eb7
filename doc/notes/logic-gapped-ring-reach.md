# Logic bench: the far-gap case fell outside the search's reach

With the compensated ring the case `target_far_beyond_band_reach_times_out` ended in FAILED with CAL_FAIL instead of timing out in ACQUIRE (logic bench, tt oscillator results of the compensated ring).

Cause: the case builds a ring whose bands miss the target by 1% beyond their reach, and it cut the control limit to a fixed 0.12 V to keep that reach near 4%. The new ring's Kvco at the searched band is 2.6 GHz/V against 2.2 before, so the reach grew to 5% and the nearest band's count sat 15 counts from 256, beyond the search's 13. The logic's CAL_FAIL was then right, and the case no longer tested what it names.

Fix: the limit is now chosen so that the searched band reaches 4% of the target whatever its gain, and the case checks first that the gap lies inside the search's reach, as its sister case already did.
