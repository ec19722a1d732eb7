# Oscillator bench: the prescaler on the tap stopped the transient

With the prescaler cell in place of the 1.5 fF capacitor on PRE_IN, the oscillator bench at tt stopped in the slow bands (32 and up) with "timestep too small", which ngspice pinned on the bias's enable node. The same decks with the capacitor ran. Where the cell's flip-flop nodes had no initial condition, the operating point failed as well (band 21 at -40 C).

Cause: the TSPC flip-flops' dynamic nodes float in the operating point, and their fast internal edges need a small step. The bench's step follows the band's period and reached 4 to 5 ps in the slow bands. The divider's own speed sweep needed a 2 ps limit for the same reason.

Fix: the flip-flop outputs start 1 mV inside the rails (q1 and q3 low, q2 high) and the step is at most 2 ps. The cell moves the ring's frequency by less than 0.001%, but it costs about a third of the bench's time.

## The step limit measured again

A smaller step does not mend a stop. In every stop we looked at, ngspice cut the step from the limit down to about 1e-23 s at the same time point, so Newton failed at every step size. Gear, and trap with `trtol=1` or `xmu=0.49`, stopped as well at 6 and 8 ps. The named node changed from run to run (the bias's enable node, IRING, the V2I's floor node), and the time of the stop moved with the step: 16 ps after the start at 5 ps, a PRE_IN edge at 1.29 ns at 6 ps. The 2 ps limit was simply the largest step at which no run had stopped.

Band 63 at -250 mV, tt, 3 ns, by step limit:

| Limit | With the prescaler | With the 1.5 fF capacitor |
| --- | --- | --- |
| 2 to 4 ps | ran | ran |
| 5 ps | stopped at 16 ps | ran |
| 6 and 8 ps | stopped | ran |
| 20 ps | not run | stopped at 0.18 ns |

The slow bands at -250 mV, each its own transient in one deck of the present bench:

| Corner and bands | Limit | Transients that stopped |
| --- | --- | --- |
| tt, 32 to 63 | 8 ps | 30 of 32 |
| tt, 32 to 63 | 5 ps | 12 of 32 |
| tt, 32 to 63 | 4 ps | 2 of 32 (bands 38 and 51) |
| ff, 16 to 63 | 4 ps | 34 of 48 |
| ff, 16 to 63 | 3 ps | 17 of 48 |
| ff, 16 to 63 | 2.5 ps | none |

The bench now steps at 50 a cycle of each band's estimate, at most 4 ps at tt and ss and 2.5 ps at ff, and runs a band whose transient stopped again at 2 ps in a deck of its own. A deck's log must then show exactly one "timestep too small" for each band that fell short of its stop time, and no other failure, or the bench stops. At 4 ps the slow bands at tt read 0.01 to 0.04 % below their 2 ps figures (bands 32 to 63 at -250 mV).

With the prescaler a transient takes about 6 % more Newton iterations than with the capacitor (band 21 at tt), and each iteration evaluates 37 more devices, 139 in place of 102.

In the final runs of the bench (signoff, revision 9d7fd3b at tt and ss, b35bd27 at ff) tt ran 3 of its 252 transients again and ss and ff none.
