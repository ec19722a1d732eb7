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
```

## Results

<!-- results: begin (written by doc/datasheet.py from a sign-off run's values; do not edit) -->
Every figure is from CI's sign-off run on a clean clone of revision 094da48 (schematic with 0.15 fF on every local net, the model fed by block runs of that schematic, and the logic's routed layout). A margin is the limit less the figure for a maximum and the figure less the limit for a minimum, the smaller of the two for a range, in the row's unit. The stretch rows gate nothing.

| Row | Limit | tt | ss | ff | Least margin | Source |
|---|---|---|---|---|---|---|
| band_overlap | at least 3 % | 23.98 | 16.27 | 31.74 | 13.27 | schematic, oscillator bench |
| range_low | at most 5 GHz | 3.397 | 3.411 | 3.582 | 1.418 | schematic, oscillator bench |
| range_high | at least 7 GHz | 10.47 | 10.3 | 10.73 | 3.295 | schematic, oscillator bench |
| bandwidth | 8 to 16 MHz | 11.39 | 12.82 | 11.27 | 3.185 | model, fed by block runs of the schematic |
| peaking | at most 2 dB | 0.9244 | 0.6572 | 1.361 | 0.6393 | model, fed by block runs of the schematic |
| jitter | at most 4 ps | 1.145 | 1.093 | 1.267 | 2.733 | model, fed by block runs of the schematic |
| jitter_stretch (stretch) | at most 3 ps | 1.145 | 1.093 | 1.267 | 1.733 | model, fed by block runs of the schematic |
| relock | at most 2 us | 0.484 | 0.672 | 0.312 | 1.328 | model, fed by block runs of the schematic |
| static_phase_error | at most 10 ps | 5.193 | 7.993 | 4.861 | 2.007 | schematic, pump bench (30 mismatch seeds) |
| lock_typical | at least 20 cycles | 34 |  |  | 14 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| lock_corners | at least 20 cycles | 34 | 35 | 39 | 14 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| spur | at most -32 dBc | -48.63 | -54.29 | -43.64 | 11.64 | schematic, ten cycles of the whole loop on transistors from lock |
| spur_stretch (stretch) | at most -35 dBc | -48.63 | -54.29 | -43.64 | 8.639 | schematic, ten cycles of the whole loop on transistors from lock |
| power | at most 20 mW | 2.22 |  |  | 17.78 | schematic, ten cycles of the whole loop on transistors from lock |
| model_match | at most 20 % | 2.102 | 3.421 | 2.706 | 16.58 | schematic, settling run (pump path on transistors, ring and divider fitted) |
| logic_bench | at most 0 cases | 0 |  |  | 0 | RTL, cocotb on Verilator around the model |
| logic_reset | at most 0 outputs | 0 |  |  | 0 | RTL, Icarus |
| flow_violations | at most 0 violations | 0 |  |  | 0 | routed layout, stock OpenROAD flow |
| flow_setup | at least 0 ns | 0.4862 |  |  | 0.4862 | routed layout, stock OpenROAD flow |
| flow_hold | at least 0 ns | 0.0224 |  |  | 0.0224 | routed layout, stock OpenROAD flow |
| lock_slope_ratio | 0.9 to 1.1 | 1.01 | 1.024 | 0.9826 | 0.0761 | model, fed by block runs of the schematic |
| floor_noise | at most 4e-16 /Hz | 2.417e-16 | 1.836e-16 | 3.291e-16 | 7.086e-17 | model, fed by block runs of the schematic |
| floor_settle | at most 4.096 us | 1.485 | 1.932 | 0.9946 | 2.164 | schematic, settle bench (bias, averaged ring reference and V2I) |
| reference_ratio | 0.95 to 1.05 | 1.008 | 1.007 | 1.007 | 0.04208 | schematic, reference bench (bias, switched and averaged ring reference, V2I) |
| reference_held_low | 0.1 to 1 | 0.2672 | 0.2393 | 0.4115 | 0.1393 | schematic, reference bench (bias, switched and averaged ring reference, V2I) |
| reference_held_high | 0.1 to 1 | 0.2699 | 0.2466 | 0.4123 | 0.1466 | schematic, reference bench (bias, switched and averaged ring reference, V2I) |
| drift_margin | at least 0 % | 9.422 | 4.102 | 8.528 | 4.102 | schematic, oscillator bench |
| ring_headroom | at least 50 mV | 123.7 | 73.27 | 124.1 | 23.27 | schematic, oscillator bench |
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

`make loop-runs CORNER=ss` (the sign-off's two-run loop bench), `make swap CORNER=ss` (its settling run alone), `make model CORNER=ff`, `make osc CORNER=ff`, `make pump CORNER=ss` and `make behavioural` run one bench at one corner. `make flow` runs the logic through the flow. `make wires` runs the oscillator, pump, model and loop benches at every corner at 0.15 and 0.30 fF of wire load (24 `signoff sim` runs, about 45 minutes on 8 cores) and writes `doc/margins.md`. `make crossings` runs each block's shortest bench at the crossings of the corners and writes `doc/crossings.md`. `make ramp` writes the temperature ramp's record `doc/ramp.md` (about 2 minutes). `make logic` and `make reset` run the logic's benches, `make sweep` prints the bandwidth and peaking over loop gain and passives of +-20%, and `make trim` writes the pump-code trim K's reset value (`rtl/dahtex_trim.svh`) from the pump and ladder results at tt in `model/params.py`. `make plots` and `python3 doc/datasheet.py` remake the datasheet's plots and tables from a finished sign-off run. `python3 -m bench.spice bench/DECK.sp --corner tt` runs a block testbench by hand (`--temp` and `--vdd` move it to a crossing).

## Run times

CI on a clean clone of revision 094da48 (`bash .ci/run` with an empty HOME and `/usr/bin/time -v` around it, on this machine's 8 cores, with nothing else running) took 22 min 19 s of wall time and 96.0 core-minutes of CPU (5,663 s user and 98 s system), within the 45-minute and 150-core-minute bounds. It ended SIGNOFF PASS, with every fault caught and the open items all of the project's own keys. The run before, on 0379363, ended SIGNOFF FAIL after 23 min 47 s and 103.0 core-minutes, because the loop bench's held run found no operating point at tt on the doubled ring (`doc/notes/ring-current-domain-scaled.md`).

| Bench | Ended, minutes after CI started (tt, ss, ff) | CPU minutes (tt, ss, ff) | Time-out | Notes |
|---|---|---|---|---|
| tests | 0.5 | | | 818 pytest tests and one listed miss, after the Python packages are installed |
| pump | 2.0, 2.1 and 3.0 | 1.6, 1.6 and 1.0 | 30 (signoff's) | 30 seeds at three lock offsets, at the corner's code and the lowest code (the same at ff) |
| model | 4.0, 3.9 and 4.1 | 3.5, 3.5 and 3.7 | 30 | searches, the charge slope, the ring's gain at each lock point, kicks and stage noise at N = 20, 25 and 28 |
| reset | 4.2 | under 0.1 | 5 | three scenarios |
| settle | 5.0, 5.5 and 5.8 | 0.4 each | 5 | start-up with SETTLE high and the final operating point |
| osc | 6.2, 4.6 and 6.0 | 5.7, 4.1 and 5.5 | 40 | every band at three controls, the drift runs and the headroom |
| reference | 7.2, 7.3 and 7.5 | 1.2 each | 5 | the switched reference against its averaged view, and REF held low and high |
| logic | 6.7 | 2.5 | 20 | Verilator build and every case |
| loop | 7.0, 7.6 and 10.2 | 4.7, 4.4 and 6.0 | 60 | the settling run, then ten cycles of the whole loop on transistors |
| flow | 11.4, once | 18.2 | 150 | synthesis to timing with NUM_CORES 4, detailed routing most of it |
| faults | 22.3, after the benches | | | 10.9 minutes for all eight |

Every bench runs one ngspice (or one Verilator build job) at a time under signoff, because signoff already gives each bench and corner a core of its own. The flow is the exception: it runs with NUM_CORES 4, because it routes alone once the benches end, and four threads gave the same routed result as one in less than half the time (`doc/notes/ci-time-flow-threads.md`). The faults start once every bench has ended, and a fault's corners run one after another. Every bench ended within a third of its time-out, measured from its folder's creation to its log's last write, the reference bench (about 1.5 of its 5 minutes) the closest. The whole loop on transistors, which the loop bench replaces by the specification's two runs, takes 14 to 22 minutes a corner here (`make loop`, `doc/loop.md`).

## Blocks

| Block | File | Ports besides VDD, VSS |
|---|---|---|
| bias | `ip/dahtex_bias.sp` | EN, IBCP, PCEIL, NCEIL |
| ring reference | `ip/dahtex_ringref.sp` (averaged view `ip/dahtex_ringref_mean.sp`) | REF, EN, SETTLE, PCEIL, PFLOOR |
| PFD | `ip/dahtex_pfd.sp` | REF, DIV, UP, UPB, DN, DNB |
| charge pump | `ip/dahtex_cp.sp` | UP, UPB, DN, DNB, OUTP, OUTN, ICP0 to ICP5, HOLD, STEP0, STEP1, IBCP |
| loop filter | `ip/dahtex_lpf.sp` | OUTP, OUTN |
| V2I | `ip/dahtex_v2i.sp` | VCP, VCN, IRING, PFLOOR, SETTLE |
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
| `bench/` | testbenches as plain ngspice decks, the command benches that run them and measure (`osc.py`, `pump.py`, `model.py` with its block runs in `blocks.py`, and `loop.py`), the ngspice run harness (`spice.py`) and the waveform measurements (`measure.py`), the doubled wire loads (`wires.py`), the crossings (`crossings.py`), and the logic's benches in `logic/` and `reset/` |
| `model/` | the phase-domain model (`loop.py` transfer, `events.py` event-driven loop, `noise.py`, `calibration.py`, `ramp.py`), the trim K's generator (`trim.py`), and the oscillator results that the model's corners take |
| `tests/` | pytest tests of the measurements and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its table generator, the design review table, the margins with doubled wire loads (`margins.md`), the crossings (`crossings.md`), the temperature ramp's record (`ramp.md`) and the whole transistor loop's record (`loop.md`), all four generated, design notes in `doc/notes/`, plots and their generator |
| `flow/` | the logic's stock OpenROAD flow: its configuration, SDC, run and timing scripts, the layout plot's script, and DIV's load read from the routed logic (`div_load.py`, which writes `div_load.txt`) |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
