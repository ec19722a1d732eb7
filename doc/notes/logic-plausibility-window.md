# Calibration: the plausibility window rejected a crossing the pump could correct

At the crossing of slow transistors with passives 20% low, the model bench ended in CAL_FAIL with a count difference of 178 against the table's nominal 338 for band 38 (crossings record, revision 67c749a). That is 0.53 of nominal, below the window's 0.6, although the scaled code, (8112 + 178) div 356 = 23, lies well inside the pump's 1 to 31. At ss itself the difference was only 3 to 7% above the bound.

Cause: the window of 0.6 to 1.6 times nominal was a guess at the ring's Kvco spread, not a limit of the loop. The only thing a calibration cannot do is choose a code that the pump does not have.

Fix: with the table replaced by one trim K, a difference is plausible when it is positive and (2K + d) div (2d) lies in 1 to 31 before any clamp, in the model (`calibration.plausible`) and in the RTL (`dahtex_scale`). In the logic bench on revision 7abe8b6 (RTL around the model) the plant of that crossing, with the ring of its oscillator run and the ss pump and ladder moved to its resistors, now locks at N = 20 on band 38 with ICP 25, the model's code, from a difference of 173 (model 174). Kvco 0.1 times typical (code 125) and a K of 150 (code 0) still end in CAL_FAIL. The older case that expected CAL_FAIL at Kvco 0.5 and 1.8 times now sees codes 25 and 7 and is listed as a miss.
