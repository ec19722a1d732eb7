# Pump bench: 3.2 to 4.6 CPU-minutes a corner, half of it in operating points and quiet time

The pump bench took 278 s of CPU at tt (signoff sim of the pump bench at tt on 6f666eb, user and system time from /usr/bin/time, the machine shared with other runs). The dump_sense fault runs it again at every corner, so each corner is paid twice in CI.

## Where the time went

Each seed deck runs three transients, one for each lock offset. In seed 1 at tt each of them took about 1560 Newton iterations: about 700 for the operating point, which fell back to dynamic gmin stepping every time, and 840 for the 364 points of a 350 ps run at a 1 ps step. The first 100 ps of that run come before the REF edge and are quiet.

At ss the drift runs took another 74 s. With the pulses off, the REF and DIV sources still put four breakpoints a period into the 1 us run, and each one restarts the step at 1.6 ps, so a run took 7149 points where 1000 would do.

## Changes

The deck is now a plain file (bench/pump_edge.sp), and bench/pump.py only sets its parameters, adds the seed's netlist and reads the charges.

| Change | Effect in seed 1 at tt | Charges |
|---|---|---|
| Source stepping (`gminsteps=0 noopiter`) in place of dynamic gmin stepping | 203 in place of about 700 iterations an operating point | within 1e-5 fC |
| REF edge at 20 ps in place of 100 ps | 80 fewer points a run | within 0.005 fC, the same as any other shift of the edge against the 1 ps grid |
| Window of 200 ps in place of 250 ps | 50 fewer points a run | 0.001 fC closer to zero at the two lock offsets at tt, ss and ff |
| Drift runs with a 2 us reference period | 1022 in place of 7149 points a run at ss | the same drifts to five digits |

A run now takes 783 iterations, 580 of them for its 234 points. Source stepping in a fixed 20 steps (`srcsteps=20`) saved another 100 iterations at tt and ff, but it failed the leakage operating point at ss and seed 9 at ff, so the stepping stays dynamic. A 2 ps step moved a seed's charges by 0.01 to 0.05 fC, up to 0.6 ps, and was not used.

## Results

signoff sim of the pump bench with -j 1, CPU as user and system time from /usr/bin/time. The runs shared the machine with other work, at a load of 2.5 to 5.

| Corner | spe_ps before | spe_ps after | CPU before | CPU after |
|---|---|---|---|---|
| tt | 5.7005 (6f666eb) | 5.6939 (6304e9c) | 278 s (6f666eb) | 126 s (6304e9c) |
| ss | 7.5818 (6f666eb) | 7.5655 (6304e9c) | 241 s (6f666eb) | 131 s (6304e9c) |
| ff | 5.2668 (6f666eb) | 5.0392 (6304e9c) | 194 s (6f666eb) | 135 s (6304e9c) |

At ss the leakage (74.6 nA at the common mode) moved by at most 0.001 nA and the drift (2.26 mV in 1 us) by at most 0.0003 mV. With the dump_sense fault applied to a copy of 6304e9c, the bench gave 15.52 ps at tt (mean 12.73 ps at +0.25 V) in 118 s of CPU. On 77ab283, which changed only how the offsets are named in the printout, tt gave the same 5.6939 ps in 121 s.

## The figure at ff

At ff the figure moved by 0.23 ps, all of it a shift of the mean at the two lock offsets that every seed and the nominal cells share. The old settings are the odd ones out. The nominal cells' charge at +0.25 V at ff, from the nominal deck of the run on 6304e9c with its first edge and window changed by hand:

| First edge, window | 1 ps step | 0.5 ps step |
|---|---|---|
| 100 ps, 250 ps (before) | -0.2553 fC | -0.2234 fC |
| 20 ps, 200 ps (now) | -0.2357 fC | -0.2236 fC |
| 20 ps, 250 ps | -0.2369 fC | -0.2245 fC |
| 100 ps, 200 ps | -0.2357 fC | |
| 100 ps, 260 ps | -0.2367 fC | |
| 50 ps, 200 ps | -0.2358 fC | |

At a 1 ps step every setting but the old one lies within 0.0012 fC of the others, and at 0.5 ps the old and the new settings agree within 0.0002 fC. The 1 ps step itself still leaves the charge about 0.012 fC (0.13 ps) more negative than 0.5 ps does at ff, so the figure at ff carries about that much from the step. The 0.5 ps step was not run over the seeds.

## Two codes

The bench now runs every seed at two codes, which doubles its seed runs. Each seed's operating point starts from the nominal cells' operating point at the same code and the common mode, written once a code as `.nodeset` lines, and `noopiter` is dropped from the seed decks so that Newton starts from there. In seed 5 at tt and code 9 a run's operating point then took 4 to 8 iterations in place of about 200 from source stepping (584 in place of 787 for the whole run), and the charges moved by at most 2e-4 fC (0.005 ps). Run by hand three times each, alternating, that seed's deck took 2.5, 2.7 and 3.9 s of CPU against 3.5, 4.6 and 5.7 s without the starting point.

signoff sim of the pump bench with -j 1, CPU as user and system time from /usr/bin/time. The machine was shared with other runs at a load of 4 to 5 on 8 cores, which spreads a run's CPU time by up to 60%, so the runs with and without the starting point do not show its saving.

| Corner | Codes | spe_ps | CPU without the starting point (a364c2d) | CPU with it |
|---|---|---|---|---|
| tt | 9, 12 | 5.07 | 4.33 min | 4.62 min |
| ss | 9, 14 | 7.36 | 3.99 min | 4.92 min |
| ff | 9, 11 | 4.62 | 5.10 min | 5.07 min |

One code alone took 2.25, 1.71 and 2.09 minutes at tt, ss and ff on e19fdfd earlier the same day, at a lighter load. Counted in Newton iterations, which the load does not move, the bench now does about 1.5 times the work of one code without the starting point (60 seed decks of about 584 iterations a run against 30 of 787), which on the machine that gave 2.2 minutes at tt would be about 3.3 minutes. That estimate was not measured.
