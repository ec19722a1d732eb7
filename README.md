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
 bias: resistor-defined currents with start-up feed the pump (IBCP) and the V2I, whose temperature-compensated floor gate is low-passed.
```

## Results

Every circuit figure below comes from the schematic (pre-layout, 0.15 fF on every local net), and the model rows from the phase-domain model fed by block runs of that schematic at the same corner. The corners are tt (0.70 V, 25 C, passives nominal), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%). The figures are those of `make wires` at 0.15 fF, one `signoff sim` run a bench and corner, on revision 4e01a49, except the loop bench at ff, which ran on revision 44b05f5 after the loop decks' operating point and time step at ff were mended (`doc/notes/loop-operating-point-bias-enable.md`). The circuits are the same in both. At ff with 0.15 fF the whole loop's trap transient stopped on a too-small step 7.5 ns in and the bench ran it again with gear integration, which damps, so that corner's loop figures (and its 15.8% against the model) come from gear, while at 0.30 fF trap ran through and the model matched within 2.0%. CI's whole sign-off run on a clean clone of 44b05f5 gave the same loop figures at every corner. The same benches with every wire load doubled, and how far each margin moved, are in `doc/margins.md`.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band overlap, least | at least 3% | 13.3% | 9.6% | 15.5% | oscillator bench (`bench/osc.py`), schematic |
| Lowest frequency reached | at most 5.0 GHz | 2.42 GHz | 1.87 GHz | 3.32 GHz | oscillator bench, schematic |
| Highest frequency reached | at least 7.0 GHz | 10.88 GHz | 8.90 GHz | 12.97 GHz | oscillator bench, schematic |
| Drift margin, least band (the project's row) | at least 0% | 3.41% | 2.11% | 2.92% | oscillator bench, schematic |
| Bandwidth, worst of N = 20, 25, 28 | 8 to 16 MHz | 11.18 MHz | 11.60 MHz | 10.93 MHz | model bench (`bench/loop.py --bench model`), model |
| Peaking, worst of N = 20, 25, 28 | at most 2 dB | 0.94 dB | 0.68 dB | 1.39 dB | model bench, model |
| Jitter, 10 kHz to 100 MHz, N = 25 | at most 4 ps (3 ps stretch) | 1.51 ps | 1.54 ps | 1.76 ps | model bench, model estimate |
| Relock to 10 ps, worst N | at most 2 us | 0.47 us | 0.73 us | 0.31 us | model bench, model |
| Static phase error, \|mean\| + 3 sigma, worst lock offset | at most 10 ps | 5.70 ps | 7.58 ps | 5.27 ps | pump bench (`bench/pump.py`), 30 mismatch seeds, schematic |
| Lock: cycles held within 10 ps at the end of 80 | at least 20 | 34 | 70 | 40 | loop bench (`bench/loop.py --bench loop`), schematic |
| Reference spur | at most -32 dBc (-35 stretch) | -52.6 dBc | -53.7 dBc | -54.6 dBc | loop bench, over the held cycles, schematic |
| Power at 6.25 GHz (judged at tt) | at most 20 mW | 1.32 mW | 1.09 mW | 1.64 mW | loop bench, over the held cycles, schematic |
| Model against transistors | at most 20% | 2.1% | 8.7% | 15.8% | loop bench: the model from the transistor run's own start |
| Logic bench failures | none | 0 (2 listed misses) | | | `bench/logic/run.py`, cocotb on Verilator around the model |
| Outputs unknown after reset | none | 0 | | | `bench/reset/run.py`, Icarus |
| Flow violations and slack | none, 0 ns | not measured | | | the logic's OpenROAD flow is not built yet |

The ring and V2I were scaled 3.5 times for noise, so the ring draws about 0.8 mW at tt, and the ring's floor current is temperature-compensated. The floor's diode sums a copy of the beta multiplier's current, which rises with temperature, and a copy of a Vgs over a resistor, which falls, less a trim current that rises with the supply (`doc/notes/ring-temperature.md`). The drift margin row is the tuning left after a search at the worst lock point (half a band step from the centre and one search count further) less the band centre's move from -40 to 125 C and from 0.665 to 0.735 V at a fixed code, for the worst band that serves 5.0 to 7.0 GHz. `make ramp` calibrates the model at one temperature end with the bench's drift and ramps it to the other at 1 C/us, both ways, at the worst lock points of the least-margin band of each corner. All 12 runs hold lock, with at most 0.153 V of the 0.25 V tuning used (`doc/ramp.md`, model).

The jitter is an estimate from simulated sensitivities and device noise: the ring's impulse sensitivity from 42 small charge kicks in one transient with its stages' `.noise` at 24 points of the cycle, `.noise` of the bias and V2I into IRING, of the pump during its overlap and of the PFD's and divider's last stages, and both filter resistors. The reference is taken as noiseless, and the kit's model cards leave flicker noise at BSIM-CMG's defaults. The ring's figure of merit from the same runs is 163.1, 161.6 and 163.5 dB at tt, ss and ff, near the thermal limit, so the ring's noise here is probably optimistic. The bias and V2I give 64%, 41% and 79% of the jitter at tt, ss and ff and the ring 29%, 52% and 17%, and the floor filter's own resistor sets the bias share (see `doc/notes/v2i-floor-noise.md`). The phase noise by source is plotted in `doc/plots/phase_noise_tt.png`.

The loop bench calibrates the loop as the logic does. It takes the band from the logic's binary search on oscillator runs, holds the whole loop by HOLD at STEP 0, 1 and 2, converts the held frequencies into the DIV counts of two 4096-cycle windows, and sets ICP from the band's entry in the current table scaled by the count difference (`model/calibration.py`, `model/current_table.json`). At tt it chose band 16 and code 12, and the pump's charge slope there was 56.7 uA against 58.3 uA DC. The model then runs the same loop from the transistor run's own start (the measured first phase error, the same preset and code, the held ring and the measured slope), and `match_error_pct` is the rms difference of the two phase-error sequences, each less its settled mean, over the transistors' rms. The lock transient and the model's trace are plotted in `doc/plots/lock_tt.png`.

The pump's sources never switch off. Each is steered by a switch pair either into its output or into a dump node that a unity-gain buffer holds at that output's voltage, so the drain node hardly moves when a pulse starts. The charge slope is 0.96 to 0.98 of the DC current at every corner (the first pump's was 1.45 to 1.62), the pump's reference current is a Vgs over a resistor of the filter's kind, so Icp R stays within 3.2% over the corners, and the ladder's steps are 50 uA of bias current through matched resistors (`doc/notes/cp-drain-charge.md`).

The static phase error comes from the pump bench. For each of 30 fixed seeds (1 to 30) it gives every transistor of the bias, PFD, pump and filter a threshold offset (`delvtrand`) drawn with a sigma of 10 mV on one fin, divided by the square root of its fin count, and finds the REF to DIV offset at which the net differential charge of one reference edge is zero, at lock offsets of 0 and +-0.25 V differential. The row is the worst of the three |mean| + 3 sigma. The mean at +-0.25 V is systematic (2.8 to 4.2 ps), and the reset overlap at the switches is 20.8, 27.4 and 16.3 ps at tt, ss and ff. At ss, 75 nA leaks into each output without pulses and the common mode moves 2.3 mV in 1 us (`doc/notes/pump-static-phase-error.md`).

Rows that are not met, every part not built yet and the logic bench's listed misses are given with their reasons in `signoff/pending`, which CI prints.

### Run times

CI on a clean clone of revision 44b05f5 (`bash .ci/run` with an empty HOME, on this machine's 8 cores) took 72 min 7 s, far over the 30-minute aim. pytest took 26 s, the sign-off's benches 51.8 min and its three faults 19.8 min, and it ended SIGNOFF OPEN with every fault caught. Two loop runs at ff from `make wires` shared the machine for the first 27 minutes of it.

| Bench | Ended, minutes after the sign-off started (tt, ss, ff) | Notes |
|---|---|---|
| pump | 3, 3 and 7 | 30 seeds at three lock offsets |
| model | 9, 9 and 9 | about 4 minutes of each are the pump's charge slope |
| osc | 21, 22 and 20 | every band at three controls and the drift runs, one run at a time, with the prescaler on the tap |
| loop | 36, 39 and 51 | the transistor run itself 22.1, 22.3 and 29.9 min; at ff trap stopped 7.5 ns in and the run was repeated with gear |
| logic, reset | 12 and 9, once each | the logic bench takes about 2 minutes by hand |

Every bench runs one ngspice (or one Verilator build job) at a time under signoff, because signoff already gives each bench and corner a core of its own. signoff starts the runs in the order of the locked limits' rows, so the loop benches start after the oscillator, model and pump benches have taken cores, and they set the run's length. The faults run after the benches, and the pump_mirror fault repeats the model bench at every corner. No loop corner's transistor run passes 30 minutes, so no corner takes the specification's two-run form. By hand, `make loop` starts its three held runs side by side and takes about 30 minutes at tt.

## Blocks

| Block | File | Ports besides VDD, VSS |
|---|---|---|
| bias | `ip/dahtex_bias.sp` | EN, IBCP, PFLOOR, PCEIL, NCEIL |
| PFD | `ip/dahtex_pfd.sp` | REF, DIV, UP, UPB, DN, DNB |
| charge pump | `ip/dahtex_cp.sp` | UP, UPB, DN, DNB, OUTP, OUTN, ICP0 to ICP4, HOLD, STEP0, STEP1, IBCP |
| loop filter | `ip/dahtex_lpf.sp` | OUTP, OUTN |
| V2I | `ip/dahtex_v2i.sp` | VCP, VCN, IRING, PFLOOR, PCEIL, NCEIL |
| ring | `ip/dahtex_ring.sp` | IRING, BAND0 to BAND5, RINGOUT |
| output buffer | `ip/dahtex_outbuf.sp` | RINGOUT, CLKOUT, PRE_IN |
| prescaler | `ip/dahtex_prescaler.sp` | PRE_IN, MC, PRE_OUT |
| counters | `ip/dahtex_counters.sp` | PRE_OUT, PSEL, S0 to S2, MC, DIV |
| top level | `ip/dahtex_pll.sp` | REF, EN, HOLD, STEP0, STEP1, ICP0 to ICP4, BAND0 to BAND5, PSEL, S0 to S2, CLKOUT, DIV |
| control logic | `rtl/dahtex_ctrl.sv` and the modules beside it | APB target on PCLK, REF, DIV, and EN, SETTLE, HOLD, STEP, BAND, ICP, PSEL_DIV, S to the analog (`doc/logic.md`) |

Bus bits are separate ports, bit 0 first. BAND 0 is the fastest band. ICP code 16 gives 75 uA a source. N = 4P + S, with P = 5 (PSEL low) or 6 (PSEL high) and S = 0 to 4.

## Running it

Every command installs the Python packages it needs (`requirements.txt`, which brings cocotb 2.1 for the logic bench) on a fresh machine. ngspice 45 with OSDI, Verilator 5, Icarus Verilog, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command must be on the machine.

Run the block runs, `.noise` and the ring's kicks at the typical corner and print the model's rows (about 8 minutes), then the closed loop on transistors with its comparison (about 30 minutes):

```
make model
make loop
```

Run the tests, then the whole sign-off, then print the open items (this is what CI runs):

```
make test
```

`make loop CORNER=ss`, `make model CORNER=ff`, `make osc CORNER=ff`, `make pump CORNER=ss` and `make behavioural` run one bench at one corner. `make wires` runs the oscillator, pump, model and loop benches at every corner at 0.15 and 0.30 fF of wire load (24 `signoff sim` runs, about 45 minutes on 8 cores) and writes `doc/margins.md`, and `make ramp` writes the temperature ramp's record `doc/ramp.md` (about 2 minutes). `make logic` and `make reset` run the logic's benches, `make sweep` prints the bandwidth and peaking over loop gain and passives of +-20%, and `make table` writes the current table from the oscillator results in `model/params/`. `python3 -m model.spice bench/DECK.sp --corner tt` runs a block testbench by hand (`--temp` and `--vdd` move it to a crossing).

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's limits in `signoff/dahtex.limits.toml` (a copy of the locked limits, which `signoff run` compares). `signoff run signoff/dahtex.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `bench/` | block testbenches (plain ngspice decks), the command benches `osc.py`, `pump.py` and `loop.py` (model and loop), the block runs of the model (`blocks.py`), the doubled wire loads (`wires.py`), and the logic's benches in `logic/` and `reset/` |
| `model/` | the ngspice run harness, the waveform measurements, the phase-domain model (`loop.py` transfer, `events.py` event-driven loop, `noise.py`, `calibration.py`, `ramp.py`), the current table and the oscillator results it is made from |
| `tests/` | pytest tests of the measurements and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, the margins with doubled wire loads (`margins.md`) and the temperature ramp's record (`ramp.md`), both generated, design notes in `doc/notes/`, plots and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
