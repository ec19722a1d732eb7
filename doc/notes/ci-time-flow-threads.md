# CI time: the flow on four threads, and longer steps for the ripple and the pump's drift

CI on f0a5572 took 62 minutes and 186 core-minutes against bounds of 45 minutes and 150 core-minutes. The flow ran on one core until 42 minutes in, and the pump_mirror fault's three model runs, one after another, set the 20 minutes of faults after it.

## Flow

The flow now routes with NUM_CORES 4 under signoff too (`flow/run.py`), where it took `spice.pool_size`, which is one under signoff. The timing runs keep one thread. It was run once by hand (`python3 flow/run.py --cores 4`) on the logic of 8715c22, which 1d86823 leaves unchanged, held to 3 of this machine's 8 cores with taskset because the machine was shared. Global routing took 53 s and detailed routing 4 min 22 s of wall time.

| | Four threads | One thread |
|---|---|---|
| Wall time | 7 min 55 s | 33 min (7b53d14) |
| CPU | 17.0 min (965 s user, 58 s system) | 33 min (7b53d14), 34.5 min in CI on f0a5572 |
| Route violations | 0 | 0 |
| Worst setup slack (slow) | +0.478 ns | +0.478 ns (8715c22) |
| Worst hold slack (fast) | +0.025 ns | +0.025 ns (8715c22) |

## Model bench

Two changes, both in `bench/blocks.py`:

- The ripple run (the switched ring reference from the averaged view's operating point, 200 ns with REF running) takes steps of up to 10 ps in place of the settle bench's 5 ps. A run that stops on its step is repeated at 5 ps, because at 20 ps it stopped on node EN at ff after the V2I changed.
- The ring reference's noise is the difference of two V2I noise runs, with and without the reference's noise. The run without it is v2i_noise's own run at the same IRING and control, whose spectrum matched it to 5e-9 at every corner and N (8715c22 with the V2I's rework in progress), so it is no longer run twice. This was taken back after the wire-load sweep: at ff with doubled wire loads the two spectra differed by 4e-7 of the noise, because v2i_noise's operating point is solved after the controls' steps, and at 60 to 100 MHz that is more than the reference gives, so the difference came out below zero there and the model bench stopped. The reference's noise has its own run without it again.

The ripple run's study on 1d86823 (`reference_ripple` alone, CPU of the whole function):

| Corner | Ripple at 5 ps | At 10 ps | At 20 ps | Points at 5 ps and 10 ps | CPU at 5 ps and 10 ps |
|---|---|---|---|---|---|
| tt | 480.65 nA | +0.002% | -0.005% | 41,424 and 22,294 | 39 and 26 s |
| ss | 239.45 nA | +0.016% | +0.022% | 41,065 and 21,874 | 41 and 26 s |
| ff | 961.08 nA | +0.004% | stopped | 42,017 and 22,697 | 40 and 26 s |

The whole bench by hand on 1d86823, before and after side by side at each corner, CPU as user and system time from /usr/bin/time:

| Corner | CPU before | CPU after | Ripple runs before and after | Figures that moved |
|---|---|---|---|---|
| tt | 211.5 s | 195.5 s | 39.9 and 23.9 s | reference_ripple_spur_dbc -45.9386 to -45.9385 dBc |
| ss | 247.3 s | 232.6 s | 46.2 and 30.6 s | reference_ripple_spur_dbc -53.7363 to -53.7349 dBc |
| ff | 223.3 s | 213.6 s | 38.9 and 23.5 s | reference_ripple_spur_dbc -39.1267 to -39.1263 dBc |

Every other printed figure, the jitter, the bandwidth and the floor noise among them, printed the same, and reference_ripple_relative moved by at most 0.015%. The ring's kicks (three runs, 35 to 45% of the bench), the charge slope (four runs, 12 to 16%), the oscillator deck's runs for the searches and steps (9 to 17%) and the kick period runs (7 to 9%) are most of the rest. The .noise runs of the stages, the V2I and the pump take 4 to 7 s of a run together.

## Pump bench

The drift runs at ss (the filter left alone for 1 us at each lock point) take steps of up to 10 ns, because nothing switches in them. A run takes 126 points in place of 1023, the three took 0.8 s of CPU in place of 5.1 s, and the drifts printed the same (2.2638, 2.29815 and 2.29815 mV). The seed runs, 89% of the bench at ss, were left as they are. With the dump_sense fault applied to a copy of 8715c22 with this change, the bench gave 53.4 ps at ss.

## Tried and not taken

These were measured on 8715c22 with the V2I's rework in progress.

| Change | Result |
|---|---|
| Charge slope runs with larger steps between the edges (5, 10 and 20 ps) | the lock runs' charges moved by up to 4% (ff, -2 ps, 5 ps), and the +-20 ps runs lost their charge |
| Pump seeds at a 2 ps step | spe_ps at ss 9.00 ps in place of 8.57 ps, in half the time |
| Pump window of 160 ps with a 30 ps tail | the nominal charge at ss and code 15 moved by 0.003 fC at the lock offsets and 0.02 fC at +20 ps |
| Ripple over the 20 cycles up to 140 ns | 1.2% above the 200 ns figure at ff, whose ripple is still settling |
| Shorter warm-up before the kicks | at cycles 10 to 20 the kick deck's period at tt was still 50 to 700 ppm off its later value |
| Edge noise found on a 20 mV sweep in place of 10 mV | the same switching points to seven digits and 17% fewer Newton iterations, in a run of 6% of the bench |
| Saving only the six written vectors in the kick run | the same CPU |

The settle bench's switched run is the same run as the ripple's. At 10 ps its current (switched_a, which sets reference_ratio) moved by at most 12 ppm at tt, ss and ff, and on 8715c22 it was 48.7 s of the settle bench's 88.6 s at tt. The settle bench runs nine times in CI (three corners, and again for settle_gate and reference_cap_kind), so 10 ps there would save about 3 core-minutes. It was not changed here, because bench/osc.py is being reworked.
