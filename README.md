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

Every figure below comes from the schematic (pre-layout, 0.15 fF on every local net, no doubled wire loads yet). The oscillator figures were made by `bench/osc.py --corner C` and the loop figures by `bench/loop.py --corner C`, each run by hand at each corner on the sources of this revision. A whole sign-off run on a clean clone gave the same loop figures to the last digit. The corners are tt (0.70 V, 25 C, passives nominal), ss (0.665 V, 125 C, passives +20%) and ff (0.735 V, -40 C, passives -20%).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Band overlap, least | at least 3% | 10.0% | 4.8% | 13.6% | oscillator bench (`bench/osc.py`) |
| Lowest frequency reached | at most 5.0 GHz | 2.87 GHz | 2.41 GHz | 3.64 GHz | oscillator bench |
| Highest frequency reached | at least 7.0 GHz | 11.41 GHz | 9.76 GHz | 13.08 GHz | oscillator bench |
| Lock: cycles held within 10 ps at the end of 90 | at least 20 | 64 | 85 | 53 | loop bench (`bench/loop.py`) |
| Reference spur | at most -32 dBc | -51.4 dBc | -49.2 dBc | -51.6 dBc | loop bench, over the held cycles |
| Power at 6.25 GHz (judged at tt) | at most 20 mW | 0.50 mW | 0.50 mW | 0.56 mW | loop bench, over the held cycles |
| Bandwidth, peaking, jitter, relock | 8 to 16 MHz, 2 dB, 4 ps, 2 us | not measured | | | the model is not built yet |
| Static phase error | at most 10 ps | not measured | | | the pump mismatch bench is not built yet |
| Model against transistors | at most 20% | not measured | | | the model is not built yet |

The loop bench measures the ring in place, held by HOLD at STEP 0, 1 and 2, and sets the pump code from that gain and the pump's measured current, as the calibration will. At tt it chose band 21, measured 2.20 GHz/V and code 14 (69.2 uA a source), and settled from 200 ps to -2.8 ps (plot in `doc/plots/lock_tt.png`). At ss it chose band 16, 1.35 GHz/V and code 21 (108 uA). At ff it chose band 32, 2.67 GHz/V and code 11 (56.0 uA). Each corner's run takes about 26 minutes of one core.

Rows that are not met, and every part not built yet (logic, model, pump mismatch bench, faults), are listed with their reasons in `signoff/pending`, which CI prints.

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

Bus bits are separate ports, bit 0 first. BAND 0 is the fastest band. ICP code 16 gives 75 uA a source. N = 4P + S, with P = 5 (PSEL low) or 6 (PSEL high) and S = 0 to 4.

## Running it

Both commands install the Python packages they need (`requirements.txt`) on a fresh machine. ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT` and the `signoff` command must be on the machine.

Run the closed loop on transistors at the typical corner and print its lock figures (about half an hour):

```
make loop
```

Run the tests, then the whole sign-off, then print the open items (this is what CI runs):

```
make test
```

`make loop CORNER=ss`, `make osc CORNER=ff` and `make behavioural` run one bench at one corner. `python3 -m model.spice bench/DECK.sp --corner tt` runs a block testbench by hand.

## Sign-off

The project needs the `signoff` command, which judges the benches against the specification's limits in `signoff/dahtex.limits.toml` (a copy of the locked limits, which `signoff run` compares). `signoff run signoff/dahtex.toml` ends in one verdict line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending` with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | one SPICE subcircuit a block, and the top level |
| `bench/` | block testbenches (plain ngspice decks) and the command benches `osc.py` and `loop.py` |
| `model/` | the ngspice run harness and the waveform measurements, later the phase-domain model |
| `tests/` | pytest tests of the measurements, with their inputs in `tests/cases/` |
| `doc/` | the design review table, design notes in `doc/notes/`, plots and their generator |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
