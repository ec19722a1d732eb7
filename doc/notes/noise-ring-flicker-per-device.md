# Ring noise: the stage's flicker cancelled between its edges

The ring's phase noise takes each stage's output noise current from `.noise` at 24 points of the cycle, fits it as white + flicker / f at each point, and weights it by the ISF of the node that the stage drives. The 1/f³ part of a source is (mean(ISF·√F))²/f over the cycle, because a flicker process is slow and only the ISF's mean over its own modulation carries it into phase.

## Cause

The fit took the stage's total, so the four devices of the starved inverter were one source. The PMOS pair is noisy while it pulls the node up, where the ISF is positive, and the NMOS pair while it pulls down, where the ISF is negative. Lumped, their flicker met in one mean and cancelled in part, though the devices' flicker processes are independent and add in power. In a symmetric stage with equal NMOS and PMOS flicker the lumped form gives no 1/f³ noise at all.

## Fix

The stage noise deck's `.noise` now prints its per-device summary (`pts_per_summary` of 1), and each of the stage's ten devices is fitted on its own. The ring's 1/f³ rate is the sum over the 30 devices of (mean(ISF·√F_k))². The white rate was already a sum of powers and does not change. The bench stops when the devices' powers do not add up to the stage's total within 1%, so a device left out of the list fails the run.

## Effect

The PMOS pair dominates the flicker. At tt at N = 25 each PMOS of a stage gives mean(ISF·√F) of about +5.2e4 rad/s and each NMOS about -1.3e4 rad/s, so the sum of squares is 1.9 times the lumped form. The 1/f³ corner nearly doubles at every corner and N, and the ring's phase noise at 100 kHz rises by about 1.1 dB. The loop, at about 11 MHz, suppresses the ring well below its corner, so the jitter moves by 0.1 to 0.2%.

Model bench on ec060a7 (signoff sim at each corner, stage noise from `.noise` of the schematic, flicker at BSIM-CMG's defaults). The lumped figures are recomputed from the same runs' per-stage totals.

| Corner | N | Band | 1/f³ corner, lumped | per device | Ring L(100 kHz), lumped | per device |
|---|---|---|---|---|---|---|
| tt | 20 | 25 | 45.8 kHz | 87.9 kHz | -66.26 dBc/Hz | -65.16 dBc/Hz |
| tt | 25 | 16 | 44.9 kHz | 86.9 kHz | -64.34 dBc/Hz | -63.24 dBc/Hz |
| tt | 28 | 12 | 44.0 kHz | 86.5 kHz | -63.42 dBc/Hz | -62.29 dBc/Hz |
| ss | 20 | 17 | 29.8 kHz | 68.4 kHz | -64.58 dBc/Hz | -63.45 dBc/Hz |
| ss | 25 | 9 | 30.1 kHz | 70.9 kHz | -62.78 dBc/Hz | -61.60 dBc/Hz |
| ss | 28 | 6 | 30.5 kHz | 72.8 kHz | -62.28 dBc/Hz | -61.07 dBc/Hz |
| ff | 20 | 42 | 49.9 kHz | 89.4 kHz | -67.69 dBc/Hz | -66.68 dBc/Hz |
| ff | 25 | 28 | 49.0 kHz | 88.5 kHz | -65.65 dBc/Hz | -64.63 dBc/Hz |
| ff | 28 | 22 | 48.2 kHz | 87.2 kHz | -64.62 dBc/Hz | -63.60 dBc/Hz |

The jitter at each corner's worst N goes from 1.3987 to 1.4007 ps at tt (N = 20), from 1.4582 to 1.4610 ps at ss (N = 20) and from 1.4722 to 1.4734 ps at ff (N = 25).
