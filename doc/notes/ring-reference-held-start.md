# Ring reference: the REF-held start slewed Cfloor for microseconds

With REF held the ring reference's switched capacitors carry no charge, and the floor diode's current falls to a sixth of its running value. SETTLE shorts Rfloor while the bias starts, so that current alone pulled Cfloor (64 pF times cscale, PFLOOR to VDD) down from VDD. At -40 C the diode's current at the held level is about 5 uA, and the ring's current at 1.5 us after EN's rise was 0.012 (ss-cold) and 0.024 (ff-passives-high) of its running value, against the 0.1 of `reference_held_low` and `reference_held_high` (`make crossings` on c20d56e). It reached its held level after 3 to 4 us. The traces below are the settle deck with REF held low, run by hand for 4 to 8 us with its waves written (corner files with the crossing's temperature, supply and passives).

| Ring current at 1.5 us, uA | Held level | Before | Attempt 2 | Attempt 4 (adopted) |
|---|---|---|---|---|
| tt | 241 | 147 | 238 | 236 |
| ss-cold | 182 | 13 | 171 | 181 |
| ff-passives-high | 218 | 25 | 212 | 218 |

Fix: a start-up pull-down on the floor diode's node, active while SETTLE is high and the diode carries less than half the sink's current. A detector compares an eighth of the diode (a 3-fin copy, gate on psum) with a sixteenth of the sink (a 1-fin copy, gate on nsum), and a NOR of its output and SETTLEB turns on a switch under a stack that mirrors eight times the sink. Once the detector trips, the floor's own pair finishes alone, so nothing in the pull-down has to match the pair, and once SETTLE falls the switch is off at 0 V beneath the stack. The running ring current moves by +0.016% at ss and +0.05% at ff when hot (the averaged view's final operating point), and the held level is reached within about 1 us at every corner and cold crossing.

Attempts, in order:

1. A second diode and sink beside the floor's pair, four times its width at its current density, joined by pass gates while SETTLE is high. The held current was within 3% of its level by 0.5 us, but the pair's own stacks had floating middle nodes once off, and the operating point with EN low went to NaN at ff-passives-high with and without gmin stepping.
2. The same pair at twice the width, each device beside its twin so that the stacks share their middle nodes. It converged, but once off the pair's leakage moved the running ring current by -0.35% at ss and -0.64% at ff when hot. At ss that took the ring current's step at SETTLE's fall (`floor_settled_at_fall_pct`) from 0.78% to 1.12%, over the settle row's 1% band, and `floor_settle` read 4.30 us against 4.096 us.
3. The detector above with a pull-down from the rail (2 fins, gate at VDD). Its slew does not follow the current, and the detector's node takes about 10 ns to swing, so the pull-down overshot: 0.5 us after EN the ring current was 1.64 times its held level at ss-cold and 1.84 times at ff-passives-high.
4. The pull-down as built, eight times the sink's current, so that its slew and the detector's speed follow the same current. The overshoot is 7% at ff-passives-high and none at tt and ss-cold. With the switch above the stack, the REF-held run at tt stopped on a too-small time step 60 ns after EN's rise, and the averaged view's final operating point at ff went to NaN. With it below, that operating point converges at ff with a 10 GOhm node shunt, as in the oscillator decks, where 1 TOhm and 100 GOhm went to NaN; at ff the ring current reads 0.09% above that of the circuit before the pull-down with 1 TOhm. The final point is also repeated without gmin stepping if it fails, as the REF-held runs were.
