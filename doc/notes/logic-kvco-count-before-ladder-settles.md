# Logic bench: a Kvco count before the ladder settles does not move ICP

The design review's T3 expected that a Kvco count started before the hold ladder has settled reads Kvco low, by up to 27% at ss after 64 cycles, and so sets ICP high. The logic bench's case `kvco_count_before_ladder_settles` (ss plant, N = 25, band 9) therefore expected the ICP from counts started 16 cycles after each step to differ from the ICP after 300 cycles. Both gave ICP 15, with count differences of 275 and 276. The logic and the model were right, and the case's premise was wrong.

## Attempts

| Attempt | Change | Result |
|---|---|---|
| 1 | SETTLE written 0, so each count starts one cycle after its step (ladder as measured, 1.9 kOhm) | difference 274 against 276, ICP 15 both times |
| 2 | SETTLE 16, with the ladder's resistance raised to R (5.04 kOhm at ss), the most that the review's M3 allows | difference 272 against 276, ICP 15 both times |
| 3 | the case's expectation corrected, from the analysis below | ICP 15 with 16 and 300 cycles, difference 275 against 276 (model 275 against 276), ICP would move only below 267.5 |

## Analysis

The ring is driven by the pump's output node, which the ladder drives through its own resistance, while C1 follows through R. A step reaches the control as R / (R + ladder) at once, 72% at ss, and only the rest settles with (R + ladder) C1, which is 267 ns at ss. A count averages the control over 4096 cycles (16.4 us), so the unsettled rest costs only its area. The count difference loses the fraction

    ladder / (R + ladder) · τ / T · exp(−settle / τ) · 1.5

where τ = (R + ladder) C1 and T is the count time. The factor 1.5 appears because the first step (STEP 0 to 1) is half of the measured swing and the second (STEP 1 to 2) is all of it. At ss with 16 cycles that is 0.28 · 0.0163 · 0.79 · 1.5 = 0.53%, or 1.5 counts of 276. The review's 27% is the share of the step that C1 still lacked 64 cycles after the step. The ring does not see C1's voltage, and a 4096-cycle count would average even that to under 0.5%.

ICP moves only when the difference crosses a rounding edge. ICP 15 covers differences from 267.5 to 286 for band 9's table entry, so the settled 276 sits 8.5 counts (3.1%) from the edge. In the model a count after 16 cycles moves ICP only once the ladder exceeds about twice R (10.1 kOhm gives 267 and ICP 16), which the review's M3 rule already forbids and the pump's hold bench checks.

## Corrected case

The case still counts 16 cycles after each step at ss. It now checks that each count begins exactly the SETTLE register's cycles after its step, that the release waits the same time at STEP 0, that the logic's difference is within one count of the model's at the same settle time, that the model's loss stays below half the way to ICP's rounding edge, and that ICP is the same as after 300 cycles. With the settle wait removed from the sequencer, the case failed (COUNT_UP began 1 cycle after STEP 1), and a ladder of twice R in the plant fails it on the model's loss. The sequencer's 300 cycles stay, with a wide margin.

## With the ring reference that follows the capacitors

On the oscillator tables of the ring reference (model/params, revision 86b6a39) the ss difference at N = 25 is 254 counts, with ICP 17 and its lower edge at 243.8, so the 16-cycle count gives the same code as 300 cycles and the case passes (logic bench under `signoff sim`, revision bc1114a). It is no longer a listed miss.

## With the pump's 1.25 uA step

With twice the codes, K = 8397 and the oscillator tables of revision 2c52dc3, the case failed on its own premise (logic bench, uncommitted on 2c52dc3, RTL around the model): at ss and N = 25 the model loses 2 counts of 377 after 16 cycles, while ICP 22's lower edge lies at 373.2, 3.8 counts away, so twice the loss no longer fits under the margin. The logic itself agreed with the model at both settle times (375 and 377, model 375 and 377). Rounding edges at code 22 lie about 17 counts (4.5%) apart, so a loss of 0.5% now lands within reach of an edge for about one plant in eight.

The case now checks that the model's loss stays within 1% of the difference and that ICP holds, except where the settled difference lies within twice the loss (and one count) of its lower edge, where ICP may rise by exactly one code. On this plant it gives ICP 22 at both settle times, within the tail. The same plant still catches the live-difference fault, whose two extra counts give ICP 23 from the logic's difference 375.
