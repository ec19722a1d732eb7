# Model bench: kick phases collapse when the kick deck's period differs by 0.5%

At ff models, 0.735 V and -40 C with rscale and cscale at 1.2, the model bench stopped with "the phases leave a gap of 5.81 rad in the cycle" while it fitted the ring's impulse sensitivity at band 8 (crossing run of the model bench, ff with passives 20% high). No row of the model was printed. The ring itself ran normally (207 rising edges, the usual 0.4 V swing of its stage nodes), so this is the bench's, not the schematic's.

Cause: the kicks are placed by the period that the oscillator deck measured, 161.97 ps (6.174 GHz), and the kick deck's own ring ran at 162.78 ps, 0.50% slower. The oscillator deck has the prescaler on the tap and times four periods from the fourth edge after start-up, while the kick deck has the 1.5 fF capacitor and 200 steps a cycle. Each node's kicks are 15 cycles apart and meant to step by 1/14 of a cycle. With the period 0.5% long the 15 cycles lose 0.075 of a cycle, which cancels the step, so all 14 kicks of a node land within a small part of the cycle. The placement alone gives a gap of 0.45 rad with the periods equal, 2.9 rad at 0.2% and 6.0 rad at 0.5%. The check in the interpolation (at most pi/2) stopped the run, as it should.

Fix: the crossing runs repeat the model bench with a copy that spaces the kicks by 1.005 times the measured period. For the bench itself we propose taking the period from the kick deck's own quiet edges before the first kick, which needs a short first run of the same deck, or spacing the kicks so their phase step does not depend on the period to 0.1%.
