# Ring kicks at one phase after the oscillator bench's timing changed

Once the oscillator bench timed the ring at RINGOUT from 0.25 ns with the kicked stage's band plates charged, the model bench stopped at tt with "the phases leave a gap of 4.65 rad in the cycle". The kicks were spaced by the period that the oscillator deck measured, but the kick deck's ring has a 1.5 fF capacitor where the oscillator deck has the prescaler, and it now ran about 0.5% slower than that period. Each node's kicks are 18 cycles apart with a step of 1/12 of a cycle, so a period off by 0.46% cancels the step and puts all twelve at one phase. No fixed order of the phases keeps the gaps under a quarter cycle for period errors of 1.5%.

Fix: the kick deck runs once without charge for two kicks' span, and the kicks are spaced by the period of its rising RINGOUT edges after the 20 warm-up cycles. The model bench at tt on the following revision gave a jitter of 1.39 ps, bandwidth 10.83 MHz and a CPU time of 3.1 minutes.
