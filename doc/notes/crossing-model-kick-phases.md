# Model bench: kick phases collapse when the kick deck's period differs by 0.5%

At ff models, 0.735 V and -40 C with rscale and cscale at 1.2, the model bench stopped with "the phases leave a gap of 5.81 rad in the cycle" while it fitted the ring's impulse sensitivity at band 8 (crossing run of the model bench, ff with passives 20% high). No row of the model was printed. The ring itself ran normally (207 rising edges, the usual 0.4 V swing of its stage nodes), so this is the bench's, not the schematic's.

Cause: the kicks are placed by the period that the oscillator deck measured, 161.97 ps (6.174 GHz), and the kick deck's own ring ran at 162.78 ps, 0.50% slower. The oscillator deck has the prescaler on the tap and times four periods from the fourth edge after start-up, while the kick deck has the 1.5 fF capacitor and 200 steps a cycle. Each node's kicks are 15 cycles apart and meant to step by 1/14 of a cycle. With the period 0.5% long the 15 cycles lose 0.075 of a cycle, which cancels the step, so all 14 kicks of a node land within a small part of the cycle. The placement alone gives a gap of 0.45 rad with the periods equal, 2.9 rad at 0.2% and 6.0 rad at 0.5%. The check in the interpolation (at most pi/2) stopped the run, as it should.

The crossing runs repeated the model bench with a copy that spaces the kicks by 1.005 times the measured period.

## Change in the bench

The model bench now runs the kick deck twice. The first run has no kick sources and stops where the first kick would come (20 cycles of the oscillator deck's period), and the mean period of RINGOUT's rising edges over its last 6 cycles spaces the kicks of the second run. Both runs keep the step of 1/200 of the oscillator deck's period, so the two runs have the same circuit and time step up to the first kick. The bench stops when the kicked run's own period before the first kick differs from the spacing period by more than 0.1 %, which names the cause before the interpolation's gap check does. The first run adds about a tenth to the kick deck's time.

## Check runs

| Run | Oscillator deck | Kick spacing | Kicked run before the first kick | Local period over the kicks | Largest phase gap |
|---|---|---|---|---|---|
| Model bench at tt, band 16, before | 160.101 ps | 160.101 ps | 160.109 ps | 160.14 to 160.28 ps | 0.83 rad |
| Model bench at tt, band 16, after | 160.101 ps | 160.109 ps | 160.109 ps | 160.14 to 160.28 ps | 0.77 rad |
| Ring ISF alone at ff with the header of the ff crossing with passives 1.2, band 8, after | 161.227 ps | 162.732 ps | 162.751 ps | 162.80 to 163.01 ps | 1.13 rad |

At tt the two decks agreed to 0.005 % already, so the model's figures barely moved.

| Figure at tt | Before | After |
|---|---|---|
| jitter_ps | 1.3443 | 1.3458 |
| jitter_share_ring | 0.4068 | 0.4081 |
| ring_l1mhz_dbc | -85.756 | -85.731 |
| ring_fom_db | 162.598 | 162.574 |

The other jitter shares moved with the ring's, and every other figure of the model bench printed the same.

At the ff crossing the oscillator deck ran 0.95 % fast against the kick deck on the present tree, and the ISF fit passed with the largest gap at 1.13 rad of the 1.57 rad allowed. What is left of the gap comes from the ring slowing by up to 0.16 % over the kicks, after the quiet cycles that set the spacing.

## Taken back

In CI's sign-off run on a clean clone of ed9361c the model bench at ss stopped on this change with "the phases leave a gap of 1.80 rad in the cycle", where the kicks spaced by the oscillator deck's period had always passed at ss. The quiet run's six cycles, 20 cycles after the start, give a period that is not yet the settled one at ss, and over a node's 210 cycles of kicks a small error in it moves the phases as much as the 0.5% of the crossing did. The change was taken back, so the bench spaces the kicks by the oscillator deck's period again, and the crossing run at ff with passives 1.2 keeps its retry with the kicks spaced by 1.005 times that period. A spacing that holds at every corner and crossing needs the period measured over the same stretch of the kicked run that the kicks fall in, which was not built.
