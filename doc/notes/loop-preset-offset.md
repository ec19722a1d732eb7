# Loop bench: the preset missed the ring's frequency in the loop

With the control preset from the oscillator bench, the transistor loop at tt undershot to -79 ps and was still at -8 ps after 90 reference cycles, so it held only 10 cycles within 10 ps. The loop with the pump path and divider on transistors and a behavioural ring, run with the same preset, held 62. At ss the same run ended at -12 ps and held none.

Cause: in the whole loop the ring ran about 0.7% faster than the oscillator bench predicts for the same control (6.2775 GHz held at the common mode, against 6.235 GHz). The loop loads, the output buffer's slowly settling self-bias and the loop's 1 GOhm shunt on the floor filter all differ from the oscillator bench. The loop then had to pull in a 44 MHz frequency error through C1, whose recovery is the slow R C1 tail.

Fix: the bench measures the ring in the loop's own deck before the run, held by HOLD at STEP 0, 1 and 2 with the pump off, as the calibration will, and presets the control from that frequency and gain.
