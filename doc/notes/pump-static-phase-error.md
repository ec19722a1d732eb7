# Pump and PFD: static phase error over mismatch

The pump bench (bench/pump.py) gives every transistor of the bias, PFD, pump and filter a threshold shift (`delvtrand`) drawn from a normal distribution with a sigma of 10 mV over the square root of its fins, for 30 fixed seeds. Every instance of a shared subcircuit (the PFD's two flip-flops, the pump's gates) gets its own copy, so that the two flip-flops differ. Each device's draw depends only on the seed and its instance path, so the netlist that signoff writes and the sources in ip/ give the same figures. The REF and DIV drivers are bench parts and stay without mismatch. For each seed, each pump code and each lock offset (filter preset to 0 and ±0.25 V differential) one reference edge is simulated at zero REF to DIV offset, and the static phase error is that edge's net differential charge over the charge slope. A positive error means the loop locks with DIV late. The slope comes from the same edge at ±20 ps at the nominal seed and the same code. A code's figure is the worst of the three offsets' |mean| + 3σ, and the row's figure is the worst code's.

## Codes

Part of the error is a fixed charge, so it grows in time as the code falls. Each corner runs at the lowest code that the calibration chooses there over N = 20 to 28 (12 at tt, 14 at ss, 11 at ff, from the model's calibration on the oscillator results in model/params with the trim K's reset value) and at code 9, the lowest of any corner or crossing (ff with passives 1.2). The codes sit in one place at the top of bench/pump.py. The bench prints spe_ps, the code that gave it (spe_code) and the worst overlap, then every code's figures with the code as a suffix (spe_ps_c09, mean_ps_vp250_c09 and so on).

## The shortened run

cp_slope.sp averages cycles 2 to 5 of a 23 ns run and takes about a minute. The bench instead starts each run from the operating point, lets one edge through and integrates the sense currents for 200 ps, then adds the current at the end of that window over the rest of the 4 ns cycle, because the off-state leakage at 125 C is tens of nA. A seed's three lock offsets run in one deck, bench/pump_edge.sp, in about 4 s (see the note on the pump bench's time). The deck runs by hand with `python3 -m bench.spice bench/pump_edge.sp --corner tt` and prints the nominal cells' charges, the overlap and the two slope runs.

At zero offset the two forms agree, because in lock the pulses are nearly equal and the dump nodes start each edge where they settled. With the first-cut cells at ss (bench/pump.py `--compare`) the edge form gave -0.000824 fC at 0 V and -0.3852 fC at +0.25 V, and cp_slope.sp gave -0.000820 and -0.3839 fC, within 2% of the slope times 1 ps (0.064 fC). At tt and 0 V the first edge of the periodic run (-0.00130 fC) and its cycles 2 to 5 (-0.00140 fC) differ by 0.2% of the slope times 1 ps. With the REF edge at 20 ps and a 200 ps window, at tt on beebfb0, the edge form gave -0.00118 fC at 0 V and -0.2095 fC at +0.25 V, and cp_slope.sp -0.00102 and -0.2095 fC.

The single edge's slope is also close to the loop's. At tt and code 16, ±20 ps gave 72.0 uA from the single edge and 72.3 uA from cp_slope.sp with the first-cut cells, and 74.6 and 73.5 uA with the present ones.

## Results

Measured with the PFD and dump buffers as described under the failure below, code 16, 30 seeds.

| Corner | Overlap | Slope | 0 V mean, σ | +0.25 V mean, σ | -0.25 V mean, σ | spe_ps |
|---|---|---|---|---|---|---|
| tt | 20.8 ps | 74.6 uA | 0.06, 0.85 ps | 2.87, 0.94 ps | -2.71, 0.95 ps | 5.70 |
| ss | 27.4 ps | 63.8 uA | -0.03, 1.02 ps | 4.24, 1.11 ps | -4.20, 1.12 ps | 7.58 |
| ff | 16.3 ps | 93.5 uA | 0.07, 0.76 ps | 2.79, 0.83 ps | -2.60, 0.85 ps | 5.27 |

Each corner took 3.0 to 3.3 minutes of one core by hand, and 4.0 minutes at tt under signoff beside other runs. The table was run with the REF edge at 100 ps and a 250 ps window. With the edge at 20 ps and a 200 ps window the bench gives 5.69, 7.57 and 5.04 ps at tt, ss and ff, in about 2.2 minutes of one core a corner (see the note on the pump bench's time, which also explains the move at ff).

The mean at ±0.25 V is systematic (the nominal seed alone gives 2.80, 4.23 and 2.73 ps at tt, ss and ff). In the first cut at tt and +0.25 V the nominal charge was -0.31 fC. An ideal buffer in place of each dump buffer took 0.10 fC off it, because each buffer's offset depends on its output's level and is shared onto the output at every edge. Doubling the PFD took 0.08 fC off, because the pump's switch gates load UP and DN differently when the outputs are apart, and a slow edge turns that into a skew (UP rose 3.5 ps after DN in the first cut, 1.8 ps after the doubling). With both, -0.13 fC was left, from the sources' output conductance and from the switches, which see a different gate drive on the high and the low output.

Without pulses at ss, 74.6 nA leaks into each output at the common mode, and 64.4 nA and 85.5 nA at ±0.25 V. The common-mode part is left to the CMFB, which acts only during pulses, and the filter's common mode rises 2.26 mV in 1 us. The differential part (10.5 nA at ±0.25 V) is about 0.66 ps of the ss mean.

## Results at the calibrated codes

signoff sim of the pump bench with the bench and cells of 6aa3673 (the dump buffers of the note on their gain error), 30 seeds. The figures at code 16 are from e19fdfd, before that change.

| Corner | Code | Slope | +0.25 V mean, σ | spe_ps | spe_ps at code 16 before |
|---|---|---|---|---|---|
| tt | 9 | 42.8 uA | 1.82, 1.09 ps | 5.07 | 5.58 |
| tt | 12 | 56.6 uA | 1.87, 0.93 ps | 4.68 | |
| ss | 9 | 36.6 uA | 3.39, 1.30 ps | 7.36 | 7.53 |
| ss | 14 | 55.9 uA | 3.02, 1.06 ps | 6.35 | |
| ff | 9 | 55.8 uA | 1.78, 0.95 ps | 4.62 | 4.92 |
| ff | 11 | 67.9 uA | 1.81, 0.85 ps | 4.36 | |

Before the dump buffers were changed, ss gave 10.20 ps at code 9 and 8.09 ps at code 14 (4aa0d54).

## Failure: the first cut missed 10 ps at ss

With 2-fin clock inverters and a 12-fin output driver in each PFD flip-flop, and 20 uA dump buffers, the bench gave 12.37 ps at ss (mean -6.21 ps and σ 2.05 ps at -0.25 V, the nominal seed alone -6.10 ps, overlap 34.9 ps) and 9.26 ps at tt (σ 1.52 to 1.70 ps). The cause is in the schematic. Mismatch on the PFD alone gave 1.71 ps σ at tt over 8 seeds, against 0.95 ps for the pump's sources and 0.1 to 0.2 ps each for the switches, the dump buffers and the CMFB, and the systematic term at ±0.25 V took the rest.

Fix: every device of the PFD flip-flops except the keeper, and the reset NAND, was doubled (the clock inverter to 4 fins, the output driver to 24 and 20 fins), which lowers the PFD's σ by about √2 and halves the edge skew. The dump buffers were doubled to 40 uA (16-fin pair and tail, 8-fin mirror), which halves their offset. Doubling the NMOS sinks and their reference as well raised the systematic term (-0.235 against -0.198 fC at tt), because the larger drain node shares more of the dump offset, so the sources were left as they were.

The larger PFD shortens the reset overlap at the switches from 26.1 to 20.8 ps at tt and from 34.9 to 27.4 ps at ss, well inside the 45 ps that the budget allows at ss. In pfd_overlap at tt the pump's supply rose from 349 to 387 uA and the PFD's from 4.5 to 6.4 uA. cp_current's currents at codes 1, 16 and 31 moved by less than 0.02%, and cp_slope.sp's slope at code 16 from 72.3 to 73.5 uA.

## What the bench does not see

The dummies' phase barely matters here. With all four dummies driven in phase with their switches, the bench gave 5.09 ps at tt against 6.35 ps for the correct circuit on the same draws (mean 1.73 against 2.90 ps at +0.25 V), because the extra injection happens to offset part of the systematic term. A wrong dummy phase is therefore not caught by this bench. A dump buffer that senses the wrong output, on the other hand, gives 15.5 ps at tt, all of it at ±0.25 V (mean 12.8 ps), while 0 V is unchanged, so a slip that acts only away from the common mode is caught at the two lock offsets alone. With the dump buffers of a364c2d the same slip (tests/faults/dump_sense.patch applied to a copy of 0bc4587) gives 27.95 ps at tt and code 9 (mean 24.37 ps at +0.25 V, 0.09 ps at 0 V) and 20.75 ps at code 12.
