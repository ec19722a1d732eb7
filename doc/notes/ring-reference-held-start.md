# Ring reference: the REF-held start slewed Cfloor for microseconds

With REF held the ring reference's switched capacitors carry no charge, and the floor diode's current falls to a sixth of its running value. SETTLE shorts Rfloor while the bias starts, so that current alone pulled Cfloor (64 pF times cscale, PFLOOR to VDD) down from VDD. At -40 C the diode's current at the held level is about 5 uA, and the ring's current 1.5 us after EN's rise was 0.012 (ss-cold) and 0.024 (ff-passives-high) of its running value, against the 0.1 of `reference_held_low` and `reference_held_high` (`make crossings` on c20d56e). It reached its held level after 3 to 4 us.

## Fix

While SETTLE is high, a linear pull-down on psum (the floor diode's node) helps the diode slew Cfloor through the bypass. A 6-fin copy of the diode (about a quarter) and a 1-fin copy of the summing sink (about an eighth) meet on a small diode, which carries the shortfall of the first against the second. That shortfall is mirrored eight times into a 1-fin diode and eight times again onto psum, so the pull-down is about 64 times the shortfall. A 1-fin bleed on nsum takes the first part of the mirrored current, so the pull-down fades to nothing before the diode reaches half the sink's current and the floor's own pair finishes alone. Nothing in the pull-down has to match the pair. Two 1-fin devices on EN and ENB hold the mirror's nodes while the block is disabled, and a keeper on SETTLEB holds the switch's source once SETTLE falls.

The traces below are the settle deck with REF held low, run by hand for 4 us with its waves written (corner files with the crossing's temperature, supply and passives). The ring's current in the REF-held state is the held level.

| Ring current at 1.5 us (uA) | Held level | Before | Attempt 4 | As built |
|---|---|---|---|---|
| tt | 241 | 147 | 236 | 225 |
| ss-cold | 181 | 13 | 181 | 148 |
| ff-passives-high | 218 | 25 | 218 | 206 |

With SETTLE high and REF running, the pull-down still carries 18 nA at ss, and the ring's current differs from its value with SETTLE low by +0.63%, which is the bypass's own step and was there before. The corner runs of the reference and settle decks by hand on this design (oscillator bench, `--reference` and `--settle`):

| Corner | ref_ratio | ref_held_low_ratio | ref_held_high_ratio | floor_settle (us) | floor_settled_at_fall (%) |
|---|---|---|---|---|---|
| tt | 1.008 | 0.268 | 0.270 | 1.49 | 0.41 |
| ss | 1.007 | 0.240 | 0.248 | 1.94 | 0.74 |
| ff | 1.007 | 0.412 | 0.413 | 0.99 | 0.21 |

The crossings' figures are in the crossing runs' table.

## Attempts

1. A second diode and sink beside the floor's pair, four times its width at its current density, joined by pass gates while SETTLE is high. The held current was within 3% of its level by 0.5 us, but the pair's own stacks had floating middle nodes once off, and the operating point with EN low went to NaN at ff-passives-high with and without gmin stepping.
2. The same pair at twice the width, each device beside its twin so that the stacks share their middle nodes. It converged, but once off the pair's leakage moved the running ring current by -0.35% at ss and -0.64% at ff when hot. At ss that took the ring current's step at SETTLE's fall (`floor_settled_at_fall_pct`) from 0.78% to 1.12%, over the settle row's 1% band, and `floor_settle` read 4.30 us against 4.096 us.
3. A logic detector (an eighth of the diode against a sixteenth of the sink, then a NOR with SETTLEB) switching a pull-down from the rail (2 fins, gate at VDD). Its slew does not follow the current, and the detector's node takes about 10 ns to swing, so the pull-down overshot: 0.5 us after EN the ring current was 1.64 times its held level at ss-cold and 1.84 times at ff-passives-high.
4. The same detector switching eight times the sink's current, so that the slew and the detector's speed follow the same current. It reached the held level within about 1 us with 7% overshoot at ff-passives-high (the table's fourth column), but the detector's switching stalled transients: with the switch above the stack the REF-held run at tt stopped on a too-small time step 60 ns after EN's rise, with it below the settle run at ss-cold found no final operating point and the one at ff-hot stopped on a too-small time step at EN's rise (`make crossings` on 40927aa).
5. The linear pull-down with a 3-fin copy of the diode and no bleed. At ss the single copies and the stacked pair differ in their current ratio, so the shortfall never reached zero, and a steady 1.67 uA pulled psum while SETTLE was high. The ring current then stepped by 7.7% at SETTLE's fall at ss. A 6-fin copy with the bleed fixed that, but without the EN and ENB devices the disabled state left the mirror's nodes floating and the operating points at EN low failed.
