# Dahtex

Dahtex is the transmit clock of our serial-link PHY: an integer-N charge-pump PLL that multiplies a 250 MHz reference by N = 20 to 28, giving 5.0 to 7.0 GHz (6.25 GHz at N = 25). It is designed on the ASAP7 kit's predictive FinFET models at 0.7 V, as hand-written transistor-level SPICE for ngspice. The pump is fully differential with four current sources and common-mode feedback, after section 4.2 (Fully Differential Charge Pump) of "A Cryo-CMOS, Low-Power, Low-Noise, Phase-Locked Loop Design for Quantum Computers" (Electronics, 2023), so that a mismatch between the PMOS and NMOS sources appears only as common mode, which the feedback absorbs.

```
 REF ──►┌─────┐ UP,UPB ┌────────────────┐ VCP ┌────────┐      ┌─────┐ IRING ┌──────────────┐ RINGOUT ┌────────┐
        │ PFD │───────►│ 4-source pump  │────►│ filter │─────►│ V2I │──────►│ 3-stage ring │────────►│ output │──► CLKOUT
 DIV ──►│     │ DN,DNB │ CMFB, HOLD     │ VCN │ R C1 C2│      └─────┘       │ 6-bit bank   │         │ buffer │    (20 fF)
        └─────┘───────►└────────────────┘────►└────────┘                     └──────────────┘         └───┬────┘
           ▲                  ▲ ICP[4:0] HOLD STEP[1:0]                          ▲ BAND[5:0]              │ PRE_IN
           │             ┌────┴──────────┐          ┌───────────────┐            │                        ▼
           └───── DIV ───│ P/S counters  │◄─────────│ ÷4/5 TSPC     │◄───────────┴────────────────────────┘
                         └───────────────┘  MC ────►│ prescaler     │
                           PSEL, S[2:0]             └───────────────┘
 bias: resistor-defined currents with start-up feed the pump (IBCP) and start the ring reference.
 ring reference: capacitors switched at REF set the V2I's floor and its pair's tails, so the ring's current follows the bank's capacitors; the gates are low-passed.
```

## Results

<!-- results: begin (written by doc/datasheet.py from a sign-off run's values; do not edit) -->
Every figure is from CI's sign-off run on a clean clone of revision f0a5572 (schematic with 0.15 fF on every local net, the model fed by block runs of that schematic, and the logic's routed layout). A margin is the limit less the figure for a maximum and the figure less the limit for a minimum, the smaller of the two for a range, in the row's unit. The stretch rows gate nothing.

| Row | Limit | tt | ss | ff | Least margin | Source |
|---|---|---|---|---|---|---|
| band_overlap | at least 3 % | 22.71 | 10.58 | 41.46 | 7.581 | schematic, oscillator bench |
| range_low | at most 5 GHz | 3.571 | 3.841 | 2.994 | 1.159 | schematic, oscillator bench |
| range_high | at least 7 GHz | 10.69 | 10.6 | 10.11 | 3.114 | schematic, oscillator bench |
| bandwidth | 8 to 16 MHz | 10.92 | 12.54 | 12.43 | 2.917 | model, fed by block runs of the schematic |
| peaking | at most 2 dB | 0.9509 | 0.6757 | 1.315 | 0.6848 | model, fed by block runs of the schematic |
| jitter | at most 4 ps | 1.762 | 1.343 | 2.789 | 1.211 | model, fed by block runs of the schematic |
| jitter_stretch (stretch) | at most 3 ps | 1.762 | 1.343 | 2.789 | 0.2106 | model, fed by block runs of the schematic |
| relock | at most 2 us | 0.448 | 0.644 | 0.312 | 1.356 | model, fed by block runs of the schematic |
| static_phase_error | at most 10 ps | 5.345 | 8.574 | 5.12 | 1.426 | schematic, pump bench (30 mismatch seeds) |
| lock_typical | at least 20 cycles | 35 |  |  | 15 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| lock_corners | at least 20 cycles | 35 | 33 | 40 | 13 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| spur | at most -32 dBc | -53.94 | -56.5 | -48.54 | 16.54 | schematic, ten cycles of the whole loop on transistors from lock |
| spur_stretch (stretch) | at most -35 dBc | -53.94 | -56.5 | -48.54 | 13.54 | schematic, ten cycles of the whole loop on transistors from lock |
| power | at most 20 mW | 1.072 |  |  | 18.93 | schematic, ten cycles of the whole loop on transistors from lock |
| model_match | at most 20 % | 2.134 | 3.314 | 2.906 | 16.69 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| logic_bench | at most 0 cases | 0 |  |  | 0 | RTL, cocotb on Verilator around the model |
| logic_reset | at most 0 outputs | 0 |  |  | 0 | RTL, Icarus |
| flow_violations | at most 0 violations | 0 |  |  | 0 | routed layout, stock OpenROAD flow |
| flow_setup | at least 0 ns | 0.4778 |  |  | 0.4778 | routed layout, stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.0254 |  |  | 0.0254 | routed layout, stock OpenROAD flow |
| lock_slope_ratio | 0.9 to 1.1 | 1.009 | 1.019 | 0.9817 | 0.08055 | model, fed by block runs of the schematic |
| floor_noise | at most 4e-16 /Hz |  | 3.489e-16 |  | 5.107e-17 | model, fed by block runs of the schematic |
| floor_settle | at most 4.096 us | 1.308 | 1.544 | 1.14 | 2.552 | schematic, settle bench (bias, ring reference and V2I) |
| reference_ratio | 0.95 to 1.05 | 1.006 | 1.005 | 1.034 | 0.0161 | schematic, settle bench (bias, ring reference and V2I) |
| reference_held_low | 0.1 to 1 | 0.2787 | 0.2275 | 0.4447 | 0.1275 | schematic, settle bench (bias, ring reference and V2I) |
| reference_held_high | 0.1 to 1 | 0.2796 | 0.231 | 0.4449 | 0.131 | schematic, settle bench (bias, ring reference and V2I) |
| drift_margin | at least 0 % | 9.684 | 2.575 | 9.308 | 2.575 | schematic, oscillator bench |
| ring_headroom | at least 50 mV | -93.63 | -134.3 | -53.49 | -184.3 | schematic, oscillator bench |
<!-- results: end -->

The rows lock_slope_ratio, floor_noise, floor_settle, reference_ratio, reference_held_low, reference_held_high, drift_margin and ring_headroom are the project's own, and the others are the specification's. lock_typical, power and the logic's and flow's rows are judged once, as the specification sets them.

The datasheet (`doc/datasheet.md`) describes Dahtex as a user of the IP sees it: its pins and registers, the bring-up sequence, these results with the margins when the wire loads double and at the crossings of the corners, the plots, and what was not run. Rows not met, parts not built and the logic bench's listed misses are given with their reasons in `signoff/pending`, which CI prints.

### How the model is compared with the transistors

model_match compares the model with the loop bench's settling run, the first of the specification's two runs (bias, PFD, pump and filter on transistors, the ring and divider fitted to the oscillator deck). The run starts with DIV 200 ps behind REF and lasts 80 cycles, and its phase error e(k) is taken at each of its 81 REF edges. The event-driven model runs the same loop at the same band, code and control, with the pump's chord slope and the filter as netlisted. The model is started so that its first error equals the run's first error less the static offset, and that shared first sample is left out. The row's figure is then

match_error_pct = 100 · rms(m(k) − (e(k) − e0)) / rms(e(k) − e0), over k = 1 to 80,

where m(k) is the model's error and e0 the pump's static offset. Nothing else is removed from either trace. e0 is measured on transistors in `cp_slope.sp` at the run's code and control: the REF to DIV offset at which the line through the pump's charge at −2 and +2 ps gives no charge, because a type II loop settles where its integrator gets no net charge. In CI's run of f0a5572 it is −0.007 ps at tt, −0.009 ps at ss and +0.016 ps at ff (−0.020, −0.532 and −0.089 ps on d3b39ad, before the pump's bias-line capacitors). Runs of the same deck over 200 cycles on 28e9f42 agree with it, since the run less the model averaged −0.050 ps at tt and −0.561 ps at ss over cycles 180 to 199, against offsets of 0.008 and −0.548 ps there. Taken over all 200 cycles, those runs give a figure at most 0.3 points higher than over the first 80, and the gain cases below move by under 0.2 points. The slow tail left after 80 cycles (4.6 ps at ss) is in both traces, so the run stays at 80 cycles.

The figure is an rms of the whole response, and it grows roughly as 0.8 times a loop-gain error. On the loop bench's tt and ss records in `tests/cases/` (schematic, its settling runs on 28e9f42), the model with its pump gain at 0.8 times gives 21.9 and 22.2 %, and at 1.25 times 20.1 and 19.5 %, against 1.4 and 1.2 % at its own gain. The loop bench's ff run (7afe046, not kept as a case) gives 23.6 and 20.1 %. So the row fails a gain error of a quarter at tt and ff, only just in the 1.25 case, and misses that case at ss. The tests keep it as a listed miss.

The bench therefore prints the loop gain fitted to the run beside the row. The model's pump gain is scaled until its trace matches the run's best by the same measure, and the linear loop is taken at that gain. fitted_gain_ratio is the scale, fitted_bw_mhz and fitted_peaking_db are that loop's bandwidth and peaking, and fitted_bw_ratio is the fitted bandwidth over the model's (model_bw_mhz, the linear loop at the chord slope). In CI's run of f0a5572 the ratio of gains is 1.007 at tt, 1.007 at ss and 0.973 at ff, and the fitted bandwidth is 12.47, 12.51 and 11.93 MHz against the model's 12.37, 12.40 and 12.28 MHz at the chord.

The pump used to be steeper within a few ps of lock than its chord (82.2, 70.6, 64.2 and 55.6 uA over ±1, ±2, ±5 and ±20 ps at tt and code 12, schematic), because each switching edge's kick reached the other sources through the bias lines. With 2 pF on vbp and vbn the slope over ±2 ps is 1.009, 1.019 and 0.982 times the chord at tt, ss and ff in CI's run of f0a5572, and the row lock_slope_ratio holds it within 10%. The model bench prints the chord through ±20 ps as icp_slope_ua, the slope over ±2 ps as icp_slope_lock_ua (its two runs at 2 ps steps with reltol 1e-6, within 0.5% of 0.25 ps steps at tt and ff), and their ratio. The bandwidth, peaking and jitter rows take the slope over ±2 ps, which the loop sees in lock. The relock row and the settling run's comparison take the chord, because both are large-signal transients whose errors lie mostly far outside ±2 ps, and a fit of the settling runs gives the chord's gain within 0.5 %.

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

`make loop-runs CORNER=ss` (the sign-off's two-run loop bench), `make swap CORNER=ss` (its settling run alone), `make model CORNER=ff`, `make osc CORNER=ff`, `make pump CORNER=ss` and `make behavioural` run one bench at one corner. `make flow` runs the logic through the flow. `make wires` runs the oscillator, pump, model and loop benches at every corner at 0.15 and 0.30 fF of wire load (24 `signoff sim` runs, about 45 minutes on 8 cores) and writes `doc/margins.md`. `make crossings` runs each block's shortest bench at the crossings of the corners and writes `doc/crossings.md`. `make ramp` writes the temperature ramp's record `doc/ramp.md` (about 2 minutes). `make logic` and `make reset` run the logic's benches, `make sweep` prints the bandwidth and peaking over loop gain and passives of +-20%, and `make trim` writes the pump-code trim K's reset value (`rtl/dahtex_trim.svh`) from the pump and ladder results at tt in `model/params.py`. `make plots` and `python3 doc/datasheet.py` remake the datasheet's plots and tables from a finished sign-off run. `python3 -m bench.spice bench/DECK.sp --corner tt` runs a block testbench by hand (`--temp` and `--vdd` move it to a crossing).

## Run times

CI on a clean clone of revision f0a5572 (`bash .ci/run` with an empty HOME and `/usr/bin/time -v` around it, on this machine's 8 cores, with nothing else running) took 1 h 2 min 19 s of wall time and 186 core-minutes of CPU (11,038 s user and 131 s system), and ended SIGNOFF FAIL: every row held except ring_headroom, which is open, and seven of the eight faults were caught, but kvco_live_difference was not (both in `signoff/pending`). That is over the 45-minute and 150-core-minute bounds, so ci_time stands in `signoff/pending`. The run before, on d3b39ad, took 49 min 14 s and 130.5 core-minutes. The flow ended 42.1 minutes in (34.5 CPU minutes), and the faults' 20 minutes came after it. The benches ended (minutes after CI started, and CPU minutes, at tt, ss and ff): pump 4.9, 4.7 and 6.9 (3.7, 3.6 and 2.2), model 7.3, 7.5 and 7.8 (6.2, 6.3 and 6.6), settle 10.4, 12.8 and 13.5 (2.7, 3.2 and 3.0), osc 9.6, 7.3 and 11.5 (8.4, 6.2 and 10.3), logic 12.7 (5.3), loop 14.3, 15.1 and 18.0 (9.4, 8.1 and 10.7). The table below is of the run of d3b39ad.

| Bench | Ended, minutes after CI started (tt, ss, ff) | CPU minutes (tt, ss, ff) | Time-out | Notes |
|---|---|---|---|---|
| tests | 0.9 | | | 669 pytest tests and one listed miss, after the Python packages are installed |
| pump | 3.2, 3.1 and 5.6 | 2.2, 2.1 and 2.6 | 30 (signoff's) | 30 seeds at three lock offsets, source stepping for the operating point |
| model | 5.7, 5.8 and 6.2 | 4.8, 4.8 and 5.3 | 30 | three searches on shared oscillator runs, the charge slope over ±20 and ±2 ps, 24 ring kicks and the stages' noise at each of N = 20, 25 and 28 |
| reset | 6.2 | under 0.1 | 5 | three scenarios |
| settle | 7.3, 7.4 and 7.5 | 0.1 each | 5 | |
| osc | 7.7, 7.2 and 8.5 | 6.8, 6.3 and 7.5 | 40 | every band at three controls and the drift runs, each transient stepped for its own band |
| logic | 10.1 | 4.3 | 20 | Verilator build and 36 cases, two of them listed misses |
| loop | 10.7, 12.1 and 15.5 | 7.5, 6.4 and 9.8 | 60 | the settling run at up to 20 ps steps, then ten cycles of the whole loop on transistors |
| flow | 34.7, once | 28.5 | 150 | synthesis to timing on one core, detailed routing most of it |
| faults | 49.2, after the benches | about 30 in all | | 14.4 minutes: pump_mirror's three model runs (4.6 to 5.1 CPU minutes each) ran one after another and set the length |

Every bench runs one ngspice (or one Verilator build job) at a time under signoff, because signoff already gives each bench and corner a core of its own. signoff starts the runs in the order of the locked limits' rows, so the flow, whose rows come after the analog benches', started 6 minutes into CI and was the only run for its last 19 minutes. The flow now runs with NUM_CORES 4 under signoff as well, which by hand gave the same routed result in 8 minutes and 17 CPU minutes (`doc/notes/ci-time-flow-threads.md`). The faults start once every bench has ended, each fault gets one core of the eight when there are seven of them, and a fault's corners run one after another. Every bench ended within a third of its time-out. The whole loop on transistors, which the loop bench replaces by the specification's two runs, takes 23 to 27 minutes a corner here (`make loop`, `doc/loop.md`).

The levers not taken yet are a shorter detailed route for the logic (on one core the first two of its passes took about 16 minutes; a utilisation of 30% in place of 45%, a placement density of 0.45 and a routing-layer adjustment of 0.30 saved nothing that was adopted) and the pump_mirror fault's three model runs, which a shorter model bench or a fault aimed at a shorter bench would cut.

## Blocks

| Block | File | Ports besides VDD, VSS |
|---|---|---|
| bias | `ip/dahtex_bias.sp` | EN, IBCP, PCEIL, NCEIL |
| ring reference | `ip/dahtex_ringref.sp` (averaged view `ip/dahtex_ringref_mean.sp`) | REF, EN, SETTLE, PCEIL, PFLOOR |
| PFD | `ip/dahtex_pfd.sp` | REF, DIV, UP, UPB, DN, DNB |
| charge pump | `ip/dahtex_cp.sp` | UP, UPB, DN, DNB, OUTP, OUTN, ICP0 to ICP4, HOLD, STEP0, STEP1, IBCP |
| loop filter | `ip/dahtex_lpf.sp` | OUTP, OUTN |
| V2I | `ip/dahtex_v2i.sp` | VCP, VCN, IRING, PFLOOR, SETTLE |
| ring | `ip/dahtex_ring.sp` | IRING, BAND0 to BAND5, RINGOUT |
| output buffer | `ip/dahtex_outbuf.sp` | RINGOUT, CLKOUT, PRE_IN |
| prescaler | `ip/dahtex_prescaler.sp` | PRE_IN, MC, PRE_OUT |
| counters | `ip/dahtex_counters.sp` | PRE_OUT, PSEL, S0 to S2, MC, DIV |
| top level | `ip/dahtex_pll.sp` | REF, EN, SETTLE, HOLD, STEP0, STEP1, ICP0 to ICP4, BAND0 to BAND5, PSEL, S0 to S2, CLKOUT, DIV |
| control logic | `rtl/dahtex_ctrl.sv` and the modules beside it | APB target on PCLK, REF, DIV, and EN, SETTLE, HOLD, STEP, BAND, ICP, PSEL_DIV, S to the analog (`doc/logic.md`) |

Bus bits are separate ports, bit 0 first. BAND 0 is the fastest band. ICP code 16 gives 75 uA a source. N = 4P + S, with P = 5 (PSEL low) or 6 (PSEL high) and S = 0 to 4.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `bench/` | testbenches as plain ngspice decks, the command benches that run them and measure (`osc.py`, `pump.py`, `model.py` with its block runs in `blocks.py`, and `loop.py`), the ngspice run harness (`spice.py`) and the waveform measurements (`measure.py`), the doubled wire loads (`wires.py`), the crossings (`crossings.py`), and the logic's benches in `logic/` and `reset/` |
| `model/` | the phase-domain model (`loop.py` transfer, `events.py` event-driven loop, `noise.py`, `calibration.py`, `ramp.py`), the trim K's generator (`trim.py`), and the oscillator results that the model's corners take |
| `tests/` | pytest tests of the measurements and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its table generator, the design review table, the margins with doubled wire loads (`margins.md`), the crossings (`crossings.md`), the temperature ramp's record (`ramp.md`) and the whole transistor loop's record (`loop.md`), all four generated, design notes in `doc/notes/`, plots and their generator |
| `flow/` | the logic's stock OpenROAD flow: its configuration, SDC, run and timing scripts, the layout plot's script, and DIV's load read from the routed logic (`div_load.py`, which writes `div_load.txt`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
