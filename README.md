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
 bias: a resistor-defined current with start-up feeds the pump (IBCP) and the V2I, whose floor gate is low-passed.
```

## Results

Every circuit figure below comes from the schematic (pre-layout, 0.15 fF on every local net, no doubled wire loads yet), and the model rows from the phase-domain model fed by block runs of that schematic at the same corner. The corners are tt (0.70 V, 25 C, passives nominal), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%). The figures are those of CI's whole sign-off run on a clean clone of revision 48636e7, which repeated an earlier whole run's loop and oscillator figures to the last digit.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band overlap, least | at least 3% | 10.0% | 4.8% | 13.6% | oscillator bench (`bench/osc.py`), schematic |
| Lowest frequency reached | at most 5.0 GHz | 2.87 GHz | 2.41 GHz | 3.64 GHz | oscillator bench, schematic |
| Highest frequency reached | at least 7.0 GHz | 11.41 GHz | 9.76 GHz | 13.08 GHz | oscillator bench, schematic |
| Bandwidth, worst of N = 20, 25, 28 | 8 to 16 MHz | 10.66 MHz | 10.76 MHz | 10.58 MHz | model bench (`bench/loop.py --bench model`), model |
| Peaking, worst of N = 20, 25, 28 | at most 2 dB | 0.97 dB | 0.71 dB | 1.42 dB | model bench, model |
| Jitter, 10 kHz to 100 MHz, N = 25 | at most 4 ps (3 ps stretch) | 2.06 ps | 2.06 ps | 2.17 ps | model bench, model estimate |
| Relock to 10 ps, worst N | at most 2 us | 0.50 us | 0.69 us | 0.31 us | model bench, model |
| Lock: cycles held within 10 ps at the end of 80 | at least 20 | 31 | 26 | 38 | loop bench (`bench/loop.py --bench loop`), schematic |
| Reference spur | at most -32 dBc (-35 stretch) | -53.2 dBc | -53.0 dBc | -55.0 dBc | loop bench, over the held cycles, schematic |
| Power at 6.25 GHz (judged at tt) | at most 20 mW | 0.63 mW | 0.65 mW | 0.70 mW | loop bench, over the held cycles, schematic |
| Model against transistors | at most 20% | 2.4% | 2.5% | 11.6% | loop bench: the model from the transistor run's own start |
| Logic bench failures | none | 0 (2 listed misses) | | | `bench/logic/run.py`, cocotb on Verilator around the model |
| Outputs unknown after reset | none | 0 | | | `bench/reset/run.py`, Icarus |
| Static phase error | at most 10 ps | not measured | | | the pump mismatch bench is not built yet |
| Flow violations and slack | none, 0 ns | not measured | | | the logic's OpenROAD flow is not built yet |

The jitter is an estimate from simulated sensitivities and device noise: the ring's impulse sensitivity from 42 small charge kicks in one transient with its stages' `.noise` at 24 points of the cycle, `.noise` of the bias and V2I into IRING, of the pump during its overlap and of the PFD's and divider's last stages, and both filter resistors. The reference is taken as noiseless, and the kit's model cards leave flicker noise at BSIM-CMG's defaults. The ring's figure of merit from the same runs is 162.7, 161.5 and 163.4 dB at tt, ss and ff, near the thermal limit, so the ring's noise here is probably optimistic. At tt the bias and V2I give 45% of the jitter and the ring 52%, and the floor filter's own resistor sets the bias share (see `doc/notes/v2i-floor-noise.md`). The phase noise by source is plotted in `doc/plots/phase_noise_tt.png`.

The loop bench calibrates the loop as the logic does. It takes the band from the logic's binary search on oscillator runs, holds the whole loop by HOLD at STEP 0, 1 and 2, converts the held frequencies into the DIV counts of two 4096-cycle windows, and sets ICP from the band's entry in the current table scaled by the count difference (`model/calibration.py`, `model/current_table.json`). At tt it chose band 21 and code 14, and the pump's charge slope there was 65.7 uA against 67.7 uA DC. The model then runs the same loop from the transistor run's own start (the measured first phase error, the same preset and code, the held ring and the measured slope), and `match_error_pct` is the rms difference of the two phase-error sequences, each less its settled mean, over the transistors' rms. The lock transient and the model's trace are plotted in `doc/plots/lock_tt.png`.

The pump's sources never switch off. Each is steered by a switch pair either into its output or into a dump node that a unity-gain buffer holds at that output's voltage, so the drain node hardly moves when a pulse starts. The charge slope is 0.96 to 0.98 of the DC current at every corner (the first pump's was 1.45 to 1.62), the pump's reference current is a Vgs over a resistor of the filter's kind, so Icp R stays within 3.2% over the corners, and the ladder's steps are 50 uA of bias current through matched resistors (`doc/notes/cp-drain-charge.md`).

Rows that are not met, every part not built yet and the logic bench's listed misses are given with their reasons in `signoff/pending`, which CI prints.

### Run times

CI on a clean clone of revision 48636e7 (`bash .ci/run` with an empty HOME, on this machine's 8 cores) took 41 min 50 s. Its sign-off ran the benches for 35 min and the two faults for 6.7 min, and pytest took about 15 s.

| Bench | Minutes a corner inside that run | Notes |
|---|---|---|
| loop | 26.0 to 27.5 | the transistor run itself 17.2 to 18.2 |
| model | 7.5 to 8.0 | about 4 of them are the pump's charge slope |
| osc | 8.3 to 9.2 | every band at three controls, one run at a time |
| logic | 3.0 | once, with the Verilator build |
| reset | under 0.1 | once |

Every bench runs one ngspice (or one Verilator build job) at a time under signoff, because signoff already gives each bench and corner a core of its own, so the run never had more simulations than cores. signoff starts the runs in the order of the locked limits' rows, so the loop's third corner waited 7.5 min for a model bench to finish, and the loop benches set the run's length. Each loop corner stays under 30 minutes, so no corner takes the specification's two-run form. By hand, `make loop` starts its three held runs side by side and takes about 28 minutes at tt.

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

`make loop CORNER=ss`, `make model CORNER=ff`, `make osc CORNER=ff` and `make behavioural` run one bench at one corner. `make logic` and `make reset` run the logic's benches, `make sweep` prints the bandwidth and peaking over loop gain and passives of +-20%, and `make table` writes the current table from the oscillator results in `model/params/`. `python3 -m model.spice bench/DECK.sp --corner tt` runs a block testbench by hand (`--temp` and `--vdd` move it to a crossing).

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's limits in `signoff/dahtex.limits.toml` (a copy of the locked limits, which `signoff run` compares). `signoff run signoff/dahtex.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `rtl/` | the control logic, one SystemVerilog module a file |
| `bench/` | block testbenches (plain ngspice decks), the command benches `osc.py` and `loop.py` (model and loop), the block runs of the model (`blocks.py`), and the logic's benches in `logic/` and `reset/` |
| `model/` | the ngspice run harness, the waveform measurements, the phase-domain model (`loop.py` transfer, `events.py` event-driven loop, `noise.py`, `calibration.py`), the current table and the oscillator results it is made from |
| `tests/` | pytest tests of the measurements and the model, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review table, design notes in `doc/notes/`, plots and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
