# Model bench: jitter at N = 25 alone, and the ring's figure of merit on VDD

The model bench took the bandwidth, peaking and relock as the worst of N = 20, 25 and 28, but the jitter only at N = 25, with that band's ISF and that code. Each N runs on its own band, where the ring's ISF, its stage noise and the loop's gain all differ. The ring's figure of merit was taken on its current times VDD, though the ring runs from IRING at about 0.39 V.

## Change

Each N now gets its own band's kick run and stage noise, the V2I's noise at that band's IRING voltage, and the pump's noise at its own code. The PFD's and divider's edge jitter is shared. `jitter_ps` is the worst N's, with `jitter_ps_n20`, `jitter_ps_n25`, `jitter_ps_n28` and `jitter_worst_n` beside it. The shares, the ring's phase noise and figures of merit are the worst N's, and `ring_fom_rail_db_nXX` gives the figure of merit on the ring's own rail (IRING's mean voltage times the ring's current) at each N. `phase_noise.json` holds the worst N's spectra, named by its `divide`, and each N's jitter. `v2i_relative_1mhz_per_hz` is the largest of the three N, which differ in IRING's voltage by at most 1.7 mV.

## Results

Model bench on ec060a7 (signoff sim at each corner, model fed by block runs of the schematic), against CI's run on fd4c0de, which judged N = 25 alone with the stage's flicker lumped.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps_n20 | 1.4007 ps | 1.4610 ps | 1.4713 ps |
| jitter_ps_n25 | 1.3971 ps | 1.4473 ps | 1.4734 ps |
| jitter_ps_n28 | 1.3915 ps | 1.3605 ps | 1.4727 ps |
| jitter_ps (worst N) | 1.4007 ps (N = 20) | 1.4610 ps (N = 20) | 1.4734 ps (N = 25) |
| jitter_ps on fd4c0de | 1.393 ps | 1.444 ps | 1.474 ps |
| Shares of ring, V2I and bias, filter resistors | 0.395, 0.517, 0.083 | 0.589, 0.330, 0.075 | 0.262, 0.678, 0.057 |
| ring_fom_db | 162.50 dB | 161.09 dB | 162.89 dB |
| ring_fom_rail_db | 165.02 dB | 163.41 dB | 165.64 dB |
| ring_fom_rail_db at N = 20, 25, 28 | 165.02, 164.95, 164.96 dB | 163.41, 163.75, 164.12 dB | 165.71, 165.64, 165.60 dB |

The jitter stays well inside the specification's 4 ps and its 3 ps stretch at every N. On its own rail the ring reaches 165 dB at tt and ff, the ceiling of inverter rings, so its noise here is likely still optimistic.

## Time

With three kick runs on all three nodes, a run of the bench by hand at tt took 6.66 CPU minutes, and a planted fault runs the bench at three corners one after another. Three choices bring it back:

- R3 is not kicked and takes R2's ISF. Both carry a 2 fF dummy and one stage's input. The kick run is a third shorter.
- The kick deck's period is timed over 14 cycles after the warm-up, not 38.
- The N that share a pump code share its noise run.

To check the first, the model bench was run by hand at tt, ss and ff with all three nodes kicked (on the revision before 944aca6, refitted with the guard from the note on a kick centred on RINGOUT's edge). The ring's phase noise with R2's ISF in place of R3's, over that with R3's own:

| Corner | N = 20, 10 kHz | 1 MHz | N = 25, 10 kHz | 1 MHz | N = 28, 10 kHz | 1 MHz |
|---|---|---|---|---|---|---|
| tt | 1.0003 | 1.0006 | 1.0001 | 0.9967 | 1.0015 | 1.0000 |
| ss | 0.9995 | 0.9981 | 1.0007 | 0.9991 | 0.9998 | 0.9952 |
| ff | 1.0001 | 1.0061 | 1.0000 | 1.0021 | 1.0003 | 0.9964 |

CPU minutes of the bench, as the bench prints them (user and system time of the script and its ngspice runs). The machine was shared with other runs at a load of 5 to 6 on 8 cores, and the same work took between 5.2 and 7.1 minutes at tt, so only figures from one sitting compare.

| Run | tt | ss | ff |
|---|---|---|---|
| f8b590e by hand, N = 25 alone | 3.86 | | |
| ec060a7 by hand, the same sitting | 5.24 | | |
| ec060a7, signoff sim | 7.11 | 5.17 | 6.00 |
| fd4c0de, CI | 3.8 | 3.8 | 4.3 |

In the run by hand at tt the three kick runs took 132 s, the three period runs 27 s, the oscillator runs 38 s, the charge slope 67 s, the edge noise and edges 32 s, and the ladder, stage, V2I and pump noise 13 s. The bench grew by 1.4 minutes (36%) in the sitting by hand. Added to CI's figures that would be about 5.2, 5.2 and 5.7 minutes, an estimate, against the aim of 5.5. Spacing the other bands' kicks by N = 25's ratio of kick deck to oscillator period would save two period runs, but that ratio differed between bands by up to 0.09% (ss), enough to leave a gap of twice the kick step in a node's phases.
