# Dahtex

Dahtex is the transmit clock of our serial-link PHY: an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 20 to 28, giving 5.0 to 7.0 GHz (6.25 GHz at N = 25). It is designed on the ASAP7 kit's predictive FinFET models at 0.7 V, as hand-written transistor-level SPICE for ngspice. The pump is fully differential with four current sources and common-mode feedback, after section 4.2 (Fully Differential Charge Pump) of "A Cryo-CMOS, Low-Power, Low-Noise, Phase-Locked Loop Design for Quantum Computers" (Electronics, 2023), so that a mismatch between the PMOS and NMOS sources appears only as common mode, which the feedback absorbs.

```
 REF ──►┌─────┐ UP,UPB ┌────────────────┐ VCP ┌────────┐      ┌─────┐ IRING ┌──────────────┐ RINGOUT ┌────────┐
        │ PFD │───────►│ 4-source pump  │────►│ filter │─────►│ V2I │──────►│ 3-stage ring │────────►│ output │──► CLKOUT
 DIV ──►│     │ DN,DNB │ CMFB, HOLD     │ VCN │ R C1 C2│      └─────┘       │ 6-bit bank   │         │ buffer │    (20 fF)
        └─────┘───────►└────────────────┘────►└────────┘                     └──────────────┘         └───┬────┘
           ▲                  ▲ ICP[5:0] HOLD STEP[1:0]                          ▲ BAND[5:0]              │ PRE_IN
           │             ┌────┴──────────┐          ┌───────────────┐            │                        ▼
           └───── DIV ───│ P/S counters  │◄─────────│ ÷4/5 TSPC     │◄───────────┴────────────────────────┘
                         └───────────────┘  MC ────►│ prescaler     │
                           PSEL, S[2:0]             └───────────────┘
 bias: resistor-defined currents with start-up feed the pump (IBCP) and start the ring reference.
 ring reference: capacitors switched at REF set the V2I's floor and its pair's tails, so the ring's current follows the bank's capacitors; the gates are low-passed.
 ring supply: a regulator holds VREG, about 20 mV under VDD, for the ring reference, the V2I and the ring's wells.
```

## Results

<!-- results: begin (written by doc/datasheet.py from a sign-off run's values; do not edit) -->
Every figure is from CI's sign-off run on a clean clone of revision 0bea655 (schematic with 0.15 fF on every local net, the model fed by block runs of that schematic, and the logic's routed layout). A margin is the limit less the figure for a maximum and the figure less the limit for a minimum, the smaller of the two for a range, in the row's unit. The stretch rows gate nothing.

| Row | Limit | tt | ss | ff | Least margin | Source |
|---|---|---|---|---|---|---|
| band_overlap | at least 3 % | 24.04 | 15.96 | 31.91 | 12.96 | schematic, oscillator bench |
| range_low | at most 5 GHz | 3.352 | 3.412 | 3.494 | 1.506 | schematic, oscillator bench |
| range_high | at least 7 GHz | 10.35 | 10.26 | 10.51 | 3.265 | schematic, oscillator bench |
| bandwidth | 8 to 16 MHz | 11.12 | 12.89 | 11.52 | 3.106 | model, fed by block runs of the schematic |
| peaking | at most 2 dB | 0.9393 | 0.6642 | 1.34 | 0.6604 | model, fed by block runs of the schematic |
| jitter | at most 4 ps | 1.17 | 1.115 | 1.299 | 2.701 | model, fed by block runs of the schematic |
| jitter_stretch (stretch) | at most 3 ps | 1.17 | 1.115 | 1.299 | 1.701 | model, fed by block runs of the schematic |
| relock | at most 2 us | 0.464 | 0.676 | 0.308 | 1.324 | model, fed by block runs of the schematic |
| static_phase_error | at most 10 ps | 5.193 | 7.993 | 4.861 | 2.007 | schematic, pump bench (30 mismatch seeds) |
| lock_typical | at least 20 cycles | 35 |  |  | 15 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| lock_corners | at least 20 cycles | 35 | 33 | 40 | 13 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| spur | at most -32 dBc | -48.21 | -57.61 | -43.73 | 11.73 | schematic, ten cycles of the whole loop on transistors from lock |
| spur_stretch (stretch) | at most -35 dBc | -48.21 | -57.61 | -43.73 | 8.732 | schematic, ten cycles of the whole loop on transistors from lock |
| power | at most 20 mW | 2.26 |  |  | 17.74 | schematic, ten cycles of the whole loop on transistors from lock |
| model_match | at most 20 % | 2.12 | 3.449 | 2.716 | 16.55 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| logic_bench | at most 0 cases | 0 |  |  | 0 | RTL, cocotb on Verilator around the model |
| logic_reset | at most 0 outputs | 0 |  |  | 0 | RTL, Icarus |
| flow_violations | at most 0 violations | 0 |  |  | 0 | routed layout, stock OpenROAD flow |
| flow_setup | at least 0 ns | 0.4862 |  |  | 0.4862 | routed layout, stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.0224 |  |  | 0.0224 | routed layout, stock OpenROAD flow |
| supply_tone_ps | at most 2 ps | 7.929 |  |  | -5.929 | schematic, whole loop on transistors from lock, tones on VDD against a clean run |
| lock_slope_ratio | 0.9 to 1.1 | 1.01 | 1.024 | 0.9826 | 0.0761 | model, fed by block runs of the schematic |
| floor_noise | at most 4e-16 /Hz | 2.63e-16 | 2.168e-16 | 3.581e-16 | 4.188e-17 | model, fed by block runs of the schematic |
| floor_settle | at most 4.096 us | 1.52 | 1.969 | 1.033 | 2.127 | schematic, settle bench (bias, averaged ring reference and V2I) |
| reference_ratio | 0.95 to 1.05 | 1.007 | 1.006 | 1.006 | 0.04337 | schematic, reference bench (bias, switched and averaged ring reference, V2I) |
| reference_held_low | 0.1 to 1 | 0.2252 | 0.2049 | 0.3782 | 0.1049 | schematic, reference bench (bias, switched and averaged ring reference, V2I) |
| reference_held_high | 0.1 to 1 | 0.2287 | 0.2157 | 0.3793 | 0.1157 | schematic, reference bench (bias, switched and averaged ring reference, V2I) |
| drift_margin | at least 0 % | 9.844 | 4.643 | 7.205 | 4.643 | schematic, oscillator bench |
| ring_headroom | at least 50 mV | 105.1 | 54.1 | 106.1 | 4.102 | schematic, oscillator bench |
| ldo_psrr | at least 20 dB | 11.74 | 7.576 | 14.19 | -12.42 | schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH) |
| ldo_psrr_10mhz | at least 30 dB | 14.97 | 8.35 | 21.86 | -21.65 | schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH) |
| ldo_phase_margin | at least 45 deg | 68.13 | 102.4 | 48.87 | 3.87 | schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH) |
| ldo_start | at most 1 us | 0.3082 | 0.4735 | 0.1864 | 0.5265 | schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH) |
| ldo_load_step | at most 200 ns | 0 | 0 | 0 | 200 | schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH) |
| ldo_iq | at most 15 % | 8.637 | 7.041 | 10.87 | 4.133 | schematic, regulator bench (its real load, VDD through 0.5 Ohm and 1 nH) |
| supply_jitter | at most 2 ps | 9.567 | 22.29 | 5.88 | -20.29 | model, every supply path from block runs of the schematic |
| supply_jitter_stretch (stretch) | at most 1 ps | 9.567 | 22.29 | 5.88 | -21.29 | model, every supply path from block runs of the schematic |
| ldo_noise_jitter | at most 0.5 ps | 0.1889 | 0.211 | 0.2171 | 0.2829 | model, every supply path from block runs of the schematic |
<!-- results: end -->

The rows lock_slope_ratio, floor_noise, floor_settle, reference_ratio, reference_held_low, reference_held_high, drift_margin and ring_headroom are the project's own, and the others are the specification's. lock_typical, power and the logic's and flow's rows are judged once, as the specification sets them.

The datasheet (`doc/datasheet.md`) describes Dahtex as a user of the IP sees it: its pins and registers, the bring-up sequence, these results with the margins when the wire loads double and at the crossings of the corners, the plots, and what was not run. Rows not met, parts not built and the logic bench's listed misses are given with their reasons in `signoff/pending`, which CI prints.

### How the model is compared with the transistors

model_match compares the model with the loop bench's settling run, the first of the specification's two runs (bias, PFD, pump and filter on transistors, the ring and divider fitted to the oscillator deck). The run starts with DIV 200 ps behind REF and lasts 80 cycles, and its phase error e(k) is taken at each of its 81 REF edges. The event-driven model runs the same loop at the same band, code and control, with the pump's chord slope and the filter as netlisted. The model is started so that its first error equals the run's first error less the static offset, and that shared first sample is left out. The row's figure is then

match_error_pct = 100 · rms(m(k) − (e(k) − e0)) / rms(e(k) − e0), over k = 1 to 80,

where m(k) is the model's error and e0 the pump's static offset. Nothing else is removed from either trace. e0 is measured on transistors in `cp_slope.sp` at the run's code and control: the REF to DIV offset at which the line through the pump's charge at −2 and +2 ps gives no charge, because a type II loop settles where its integrator gets no net charge. In CI's run of 28b7312 it is +0.006 ps at tt, −0.180 ps at ss and −0.018 ps at ff (−0.020, −0.532 and −0.089 ps on d3b39ad, before the pump's bias-line capacitors). Runs of the same deck over 200 cycles on 28e9f42 agree with it, since the run less the model averaged −0.050 ps at tt and −0.561 ps at ss over cycles 180 to 199, against offsets of 0.008 and −0.548 ps there. Taken over all 200 cycles, those runs give a figure at most 0.3 points higher than over the first 80, and the gain cases below move by under 0.2 points. The slow tail left after 80 cycles (4.6 ps at ss) is in both traces, so the run stays at 80 cycles.

The figure is an rms of the whole response, and it grows roughly as 0.8 times a loop-gain error. On the loop bench's tt and ss records in `tests/cases/` (schematic, its settling runs on 28e9f42), the model with its pump gain at 0.8 times gives 21.9 and 22.2 %, and at 1.25 times 20.1 and 19.5 %, against 1.4 and 1.2 % at its own gain. The loop bench's ff run (7afe046, not kept as a case) gives 23.6 and 20.1 %. So the row fails a gain error of a quarter at tt and ff, only just in the 1.25 case, and misses that case at ss. The tests keep it as a listed miss.

The bench therefore prints the loop gain fitted to the run beside the row. The model's pump gain is scaled until its trace matches the run's best by the same measure, and the linear loop is taken at that gain. fitted_gain_ratio is the scale, fitted_bw_mhz and fitted_peaking_db are that loop's bandwidth and peaking, and fitted_bw_ratio is the fitted bandwidth over the model's (model_bw_mhz, the linear loop at the chord slope). In CI's run of 28b7312 the ratio of gains is 1.007 at tt, 1.011 at ss and 0.973 at ff, and the fitted bandwidth is 12.51, 13.15 and 11.49 MHz against the model's 12.41, 12.97 and 11.82 MHz at the chord.

The pump used to be steeper within a few ps of lock than its chord (82.2, 70.6, 64.2 and 55.6 uA over ±1, ±2, ±5 and ±20 ps at tt and code 12, schematic), because each switching edge's kick reached the other sources through the bias lines. With 2 pF on vbp and vbn the slope over ±2 ps is 1.009, 1.024 and 0.982 times the chord at tt, ss and ff in the model bench of CI's run of 28b7312, and the row lock_slope_ratio holds it within 10%. The model bench prints the chord through ±20 ps as icp_slope_ua, the slope over ±2 ps as icp_slope_lock_ua (its two runs at 2 ps steps with reltol 1e-6, within 0.5% of 0.25 ps steps at tt and ff), and their ratio. The bandwidth, peaking and jitter rows take the slope over ±2 ps, which the loop sees in lock. The relock row and the settling run's comparison take the chord, because both are large-signal transients whose errors lie mostly far outside ±2 ps, and a fit of the settling runs gives the chord's gain within 0.5 %.

## Running it

Run the whole loop on transistors at tt, ss and ff side by side, 80 reference cycles from a 200 ps lead with the model beside it, and write its record `doc/loop.md` (about 40 minutes on 3 cores):

```
make loop
```

Run the tests, then the whole sign-off, then print the open items (this is what CI runs):

```
make test
```

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the sign-off: `signoff run signoff/dahtex.toml` judges every bench against the specification's limits in `signoff/dahtex.limits.toml` (a copy of the locked limits, which it compares). Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason. |
| ngspice 45 with OSDI, and the ASAP7 PDK under `$PDK_ROOT` | every analog bench |
| Python 3 with NumPy, SciPy and Matplotlib | the benches' measurements, the model and the plots (`requirements.txt`, installed by every make target) |
| Verilator 5 and cocotb 2.1 | the logic bench |
| Icarus Verilog | the logic's reset test |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with Yosys and OpenROAD | the logic's flow (`flow/`) |
| KLayout's Python module (`$PYTHON_EXE`) | the plot of the routed logic |

The flow's own `make lvs` fails as installed, so the flow bench stops after routing and timing, and the logic has no LVS.

## Other targets

`make loop-runs CORNER=ss` (the sign-off's two-run loop bench), `make swap CORNER=ss` (its settling run alone), `make model CORNER=ff`, `make osc CORNER=ff`, `make pump CORNER=ss` and `make behavioural` run one bench at one corner. `make flow` runs the logic through the flow. `make wires` runs the oscillator, pump, model and loop benches at every corner at 0.15 and 0.30 fF of wire load (24 `signoff sim` runs, about 45 minutes on 8 cores) and writes `doc/margins.md`. `make crossings` runs each block's shortest bench at the crossings of the corners and writes `doc/crossings.md`. `make ramp` writes the temperature ramp's record `doc/ramp.md` (about 2 minutes). `make supply CORNER=ss` measures every path from VDD to the output with and without the ring's regulator (about 4 CPU minutes), and `make tone CORNER=ss` runs the whole loop on transistors from lock with two tones on VDD and writes its row into `doc/tone.md` (about 15 CPU minutes). `make logic` and `make reset` run the logic's benches, `make sweep` prints the bandwidth and peaking over loop gain and passives of +-20%, and `make trim` writes the pump-code trim K's reset value (`rtl/dahtex_trim.svh`) from the pump and ladder results at tt in `model/params.py`. `make plots` and `python3 doc/datasheet.py` remake the datasheet's plots and tables from a finished sign-off run. `python3 -m bench.spice bench/DECK.sp --corner tt` runs a block testbench by hand (`--temp` and `--vdd` move it to a crossing).

## Run times

CI on a clean clone of revision 0bea655 (`bash .ci/run` with an empty HOME and `/usr/bin/time -v` around it, on this machine's 8 cores, with nothing else running) took 33 min 25 s of wall time and 124.0 core-minutes of CPU (7,339 s user and 98 s system), within the 45-minute and 150-core-minute bounds. It ended SIGNOFF OPEN, with every fault caught and every failed row on the open items (`signoff/pending`): the regulator's two rejection rows and the two supply rows. The run before, on 1ce39fa, ended SIGNOFF FAIL after 33 min 12 s, because the switched ring reference's runs at ff found no operating point with the rail free (the ring reference's start now holds VREG too).

| Bench | Ended, minutes after CI started (tt, ss, ff) | CPU minutes (tt, ss, ff) | Time-out | Notes |
|---|---|---|---|---|
| tests | 0.4 | | | 875 pytest tests and one listed miss, after the Python packages are installed |
| pump | 2.2, 2.2 and 3.2 | 1.8, 1.8 and 1.0 | 30 (signoff's) | 30 seeds at three lock offsets, at the corner's code and the lowest code |
| model | 4.8, 4.7 and 5.0 | 4.4, 4.3 and 4.5 | 30 | searches, the charge slope, the ring's gain at each lock point, kicks and stage noise at N = 20, 25 and 28 |
| reset | 5.0 | under 0.1 | 5 | three scenarios |
| loop | 7.0, 7.6 and 11.1 | 4.7, 4.2 and 5.7 | 60 | the settling run, then ten cycles of the whole loop on transistors |
| logic | 7.3 | 2.3 | 20 | Verilator build and every case |
| settle | 7.6, 7.8 and 8.2 | 0.4 each | 5 | start-up with SETTLE high and the final operating point |
| osc | 8.2, 6.2 and 7.8 | 7.5, 5.7 and 7.2 | 40 | every band at three controls, the drift runs and the headroom |
| ldo | 8.8, 8.8 and 9.4 | 0.5, 0.4 and 0.5 | 5 | the regulator's loop gain and rejection, its start and the band switch |
| reference | 9.1, 9.3 and 9.5 | 1.2 each | 5 | the switched reference against its averaged view, and REF held low and high |
| supply | 10.1, 10.4 and 10.5 | 1.0, 1.0 and 1.1 | 5 | every path from VDD to the output, and the regulator's noise |
| flow | 12.5, once | 17.7 | 150 | synthesis to timing with NUM_CORES 4, detailed routing most of it |
| tone | 21.2, tt only | 14.4 | 50 | the supply bench's paths, the preset, then two 161 ns runs of the whole loop on transistors one after the other |
| faults | 33.4, after the benches | | | 12.2 minutes for all nine |

Every bench runs one ngspice (or one Verilator build job) at a time under signoff, because signoff already gives each bench and corner a core of its own. The flow is the exception: it runs with NUM_CORES 4, because it routes alone once the benches end, and four threads gave the same routed result as one in less than half the time (`doc/notes/ci-time-flow-threads.md`). The faults start once every bench has ended, and a fault's corners run one after another. The tone bench sets CI's length, and it ended at 0.42 of its time-out; every other bench ended within a third of its own, the reference and supply benches (about 1.5 and 2 of their 5 minutes) the closest. The whole loop on transistors, which the loop bench replaces by the specification's two runs, takes 14 to 22 minutes a corner here (`make loop`, `doc/loop.md`, before the regulator).

## Blocks

| Block | File | Ports besides VDD, VSS |
|---|---|---|
| bias | `ip/dahtex_bias.sp` | EN, IBCP, PCEIL, NCEIL |
| ring reference | `ip/dahtex_ringref.sp` (averaged view `ip/dahtex_ringref_mean.sp`) | REF, EN, SETTLE, PCEIL, PFLOOR |
| PFD | `ip/dahtex_pfd.sp` | REF, DIV, UP, UPB, DN, DNB |
| charge pump | `ip/dahtex_cp.sp` | UP, UPB, DN, DNB, OUTP, OUTN, ICP0 to ICP5, HOLD, STEP0, STEP1, IBCP |
| loop filter | `ip/dahtex_lpf.sp` | OUTP, OUTN |
| V2I | `ip/dahtex_v2i.sp` | VCP, VCN, IRING, PFLOOR, SETTLE |
| ring supply regulator | `ip/dahtex_ldo.sp` | EN, SETTLE, NCEIL, SENSE, VREG (the ring reference, the V2I and the ring take VREG as their VDD) |
| ring | `ip/dahtex_ring.sp` | IRING, BAND0 to BAND5, RINGOUT |
| output buffer | `ip/dahtex_outbuf.sp` | RINGOUT, CLKOUT, PRE_IN |
| prescaler | `ip/dahtex_prescaler.sp` | PRE_IN, MC, PRE_OUT |
| counters | `ip/dahtex_counters.sp` | PRE_OUT, PSEL, S0 to S2, MC, DIV |
| top level | `ip/dahtex_pll.sp` | REF, EN, SETTLE, HOLD, STEP0, STEP1, ICP0 to ICP5, BAND0 to BAND5, PSEL, S0 to S2, CLKOUT, DIV |
| control logic | `rtl/dahtex_ctrl.sv` and the modules beside it | APB target on PCLK, REF, DIV, and EN, SETTLE, HOLD, STEP, BAND, ICP, PSEL_DIV, S to the analog (`doc/logic.md`) |

Bus bits are separate ports, bit 0 first. BAND 0 is the fastest band. ICP code 32 gives 75 uA a source. N = 4P + S, with P = 5 (PSEL low) or 6 (PSEL high) and S = 0 to 4.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `bench/` | testbenches as plain ngspice decks, the command benches that run them and measure (`osc.py`, `pump.py`, `model.py` with its block runs in `blocks.py`, `loop.py`, the regulator's `ldo.py`, the supply paths' `supply.py` and the whole loop's supply tone `tone.py`), the ngspice run harness (`spice.py`) and the waveform measurements (`measure.py`), the doubled wire loads (`wires.py`), the crossings (`crossings.py`), and the logic's benches in `logic/` and `reset/` |
| `model/` | the phase-domain model (`loop.py` transfer, `events.py` event-driven loop, `noise.py`, `calibration.py`, `ramp.py`), the trim K's generator (`trim.py`), and the oscillator results that the model's corners take |
| `tests/` | pytest tests of the measurements and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its table generator, the design review table, the margins with doubled wire loads (`margins.md`), the crossings (`crossings.md`), the temperature ramp's record (`ramp.md`) and the whole transistor loop's record (`loop.md`), all four generated, design notes in `doc/notes/`, plots and their generator |
| `flow/` | the logic's stock OpenROAD flow: its configuration, SDC, run and timing scripts, the layout plot's script, and DIV's load read from the routed logic (`div_load.py`, which writes `div_load.txt`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
