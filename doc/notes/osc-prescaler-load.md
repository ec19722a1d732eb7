# Oscillator bench: the prescaler on the tap stopped the transient

With the prescaler cell in place of the 1.5 fF capacitor on PRE_IN, the oscillator bench at tt stopped in the slow bands (32 and up) with "timestep too small", which ngspice pinned on the bias's enable node. The same decks with the capacitor ran. Where the cell's flip-flop nodes had no initial condition, the operating point failed as well (band 21 at -40 C).

Cause: the TSPC flip-flops' dynamic nodes float in the operating point, and their fast internal edges need a small step. The bench's step follows the band's period and reached 4 to 5 ps in the slow bands. The divider's own speed sweep needed a 2 ps limit for the same reason.

Fix: the flip-flop outputs start 1 mV inside the rails (q1 and q3 low, q2 high) and the step is at most 2 ps. The cell moves the ring's frequency by less than 0.001%, but it costs about a third of the bench's time.
