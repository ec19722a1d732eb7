# Model bench: 11 CPU-minutes a corner, most of it in the charge slope and the kicks

The model bench took 658 s of CPU at tt (signoff sim of the model bench at tt on b243107, user and system time from /usr/bin/time, the machine shared with other runs). The pump_mirror fault runs it again at every corner, so each corner of it is paid four times in CI.

## Where the time went

Wall seconds of each group of ngspice runs in that run, which used one core throughout:

| Runs | Count | Seconds |
|---|---|---|
| Charge slope, cp_slope.sp at 1 ps over 23 ns | 4 | 382 |
| Ring kicks, 14 a node 5 cycles apart at 200 steps a cycle | 1 | 108 |
| Ring frequency, oscillator deck (searches at N = 20, 25 and 28, STEP 1 and 2) | 18 | 97 |
| PFD and divider edge noise, .dc sweeps at 0.5 mV and .noise | 1 | 29 |
| Ring frequency at +-50 mV for the ring's current gain | 2 | 13 |
| PFD and divider edges, transient | 1 | 11 |
| Ladder, filter, pump current, ring operating point, stage, V2I and pump noise | 11 | 13 |

Each band's frequency at a control was already measured once a run and shared by the three searches and the step runs, so the 18 oscillator runs are the fewest that the logic's search and the calibration counts need.

## Charge slope

The slope now takes the cycle around the second REF edge at 2 ps steps, where it took the 3rd to 6th edges at 1 ps. cp_slope.sp takes its first edge, window and step as parameters, and its defaults are the old ones, which the pump bench's comparison uses (at -100 ps the default deck printed the same charge and overlap as before). By hand with signoff's header and cells of the runs before the change, at the N = 25 code:

| REF edges measured, step | Slope at tt | Overlap at tt | Slope at ff | Overlap at ff | Seconds of the four runs at tt |
|---|---|---|---|---|---|
| 3rd to 6th, 1 ps (before) | 52.10 uA | 20.03 ps | 58.11 uA | 15.80 ps | 382 s |
| 2nd, 1 ps | 52.03 uA | 20.02 ps | | | 101 s |
| 2nd, 2 ps (now) | 52.10 uA | 20.29 ps | 58.04 uA | 16.12 ps | 61 s |
| 1st, 2 ns after the operating point, 1 ps | | | 57.91 uA | 15.74 ps | |
| 1st, 2 ps | 51.97 uA | 20.27 ps | 57.35 uA | 16.09 ps | 45 s |

The 2 ps step moves the charge at both inner offsets by nearly the same 0.04 fC, so the slope holds and the overlap grows by 1 to 2%. The first edge alone was tried as well, and at ff it put the slope, and the bandwidth with it, 1.3% low.

## Ring kicks

The kicks are 12 a node at 100 steps a cycle, 6 cycles apart. The ring's phase noise at 1 MHz from the kick run alone, by hand at ss (band 9) with kicks 6 cycles apart, against -83.80 dBc/Hz from 14 kicks at 200 steps before the change:

| Kicks a node, steps a cycle | 8, 100 | 8, 200 | 12, 100 | 14, 100 |
|---|---|---|---|---|
| ring_l1mhz_dbc | -84.60 | -84.02 | -83.81 | -83.89 |
| CPU of the kick run | not timed alone | 78 s | 53 s | 62 s |

With 8 kicks the interpolation between them rounds the ISF's peaks, and at ss the jitter came out about 4% low. At tt the 12 kicks gave -86.02 against -85.76 dBc/Hz before. The kicks are 6 cycles apart because of a fit that failed at ss with 5 (see the note on the kick spacing).

## Smaller changes

- The ring's current gain is taken between the held STEP 1 and STEP 2 controls, whose frequencies the calibration has already measured, which saves two oscillator runs. At tt it was 3.5738 THz/A there against 3.5761 THz/A at +-50 mV. At ss the jitter came out 1.2% higher with it.
- The ring's operating point for the V2I noise comes from the kick run's quiet cycles in place of a run of its own. The floor noise printed the same to six digits.
- The edge noise finds each switching point on a 10 mV sweep and then on the 0.5 mV grid within 20 mV of it, and gave the same switching points to seven digits.
- The edge transient stops at 0.5 ns, after all three rising edges (the last at 0.36 ns at tt).
- The ladder's three steps are one run.

## Results

signoff sim of the model bench with -j 1, before on b243107 and after on 84c93b1, CPU as user and system time from /usr/bin/time. The machine was shared with other runs throughout, at a load of 5 to 9 after the change.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| bw_mhz | 10.976 | 10.975 | 11.416 | 11.394 | 10.931 | 10.917 |
| peaking_db | 0.9475 | 0.9476 | 0.6881 | 0.6889 | 1.3900 | 1.3912 |
| jitter_ps | 1.395 | 1.377 | 1.429 | 1.443 | 1.469 | 1.473 |
| relock_us | 0.456 | 0.456 | 0.688 | 0.688 | 0.312 | 0.312 |
| v2i_relative_1mhz_per_hz | 4.9803e-16 | 4.9803e-16 | 3.8337e-16 | 3.8337e-16 | 7.2726e-16 | 7.2725e-16 |
| icp_slope_ua | 52.10 | 52.10 | 57.37 | 57.27 | 58.11 | 58.04 |
| overlap_ps | 20.03 | 20.29 | 26.39 | 26.57 | 15.80 | 16.12 |
| ring_l1mhz_dbc | -85.76 | -86.02 | -83.80 | -83.81 | -87.14 | -87.09 |
| CPU | 658 s | 222 s | 654 s | 255 s | 613 s | 275 s |
| Wall | 10.98 min | 3.70 min | 10.90 min | 4.24 min | 10.20 min | 4.64 min |

The bands, codes, count differences and gains at N = 20, 25 and 28 printed the same, the bandwidth at each N moved by at most 0.2% and the peaking by at most 0.002 dB. The jitter moved by -1.3%, +1.0% and +0.3%. About 40% of every run is now the oscillator deck's runs, which the search and the calibration need.

With the pump_mirror fault applied to a copy of 84c93b1, the bench printed a bandwidth of 28.47 MHz at tt, outside 8 to 16 MHz.

Not run with these settings: the crossings' model runs and the wire-load runs of the model bench.
