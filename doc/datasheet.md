# Dahtex datasheet

Dahtex is a 5.0 to 7.0 GHz integer-N charge-pump PLL for the transmit clock of a serial-link PHY. It multiplies a 250 MHz reference by N = 20 to 28 (6.25 GHz at N = 25) and drives a 20 fF clock load. It is designed on the ASAP7 PDK's predictive FinFET models for a 0.7 V ±5% supply from -40 to 125 C. The analog part is hand-written transistor-level SPICE for ngspice, and the control logic is synthesisable SystemVerilog on an APB bus. Dahtex is a pre-layout design. Every analog figure here comes from the schematic with 0.15 fF on every local net (or from the phase-domain model fed by runs of that schematic), and only the logic has been placed and routed.

The loop is type II and third order, with a bandwidth near 11 MHz. The oscillator is a three-stage current-starved inverter ring with a 64-band capacitor bank, tuned by a transconductor from the differential loop filter. The charge pump is fully differential with four current sources and common-mode feedback, so a mismatch between its PMOS and NMOS sources appears only as common mode. At start-up the control logic picks the band by counting the divided clock against the reference, measures the ring's gain in that band and sets the pump current from it, so the loop gain holds within ±20% over corners and divide ratios. It then watches lock and relocks or searches again when lock is lost.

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
 bias: EN ──► resistor-defined currents with start-up for the pump (IBCP) and the ring reference
 ring reference: REF, EN, SETTLE ──► the V2I's floor and tails from capacitors switched at REF, low-passed
                      (SETTLE bypasses the filter)
 ring supply: EN, SETTLE ──► VREG about 20 mV under VDD for the ring reference, the V2I and the ring's wells
```

## Pins

The analog macro is the subcircuit `dahtex_pll` in `ip/dahtex_pll.sp`. Bus bits are separate ports, bit 0 first.

| Pin | Direction | Meaning |
|---|---|---|
| REF | in | 250 MHz reference, a full-swing clock |
| EN | in | bias and ring enable |
| SETTLE | in | bypasses the ring floor's filter resistor while the bias starts |
| HOLD | in | pump off, control held by the resistor ladder |
| STEP0, STEP1 | in | held control at the common mode (0), or 50 mV a side down (1) or up (2) |
| ICP0 to ICP5 | in | pump current code, 1 to 63 (code 32 is 75 uA a source) |
| BAND0 to BAND5 | in | capacitor bank code, 0 is the fastest band |
| PSEL, S0 to S2 | in | divide ratio N = 4P + S, with P = 5 (PSEL low) or 6 (PSEL high) and S = 0 to 4 |
| CLKOUT | out | 5.0 to 7.0 GHz output, designed for a 20 fF load |
| DIV | out | divided clock, to the PFD inside and to the control logic, driven for the logic's 2.3 fF |
| VDD, VSS | supply | 0.7 V ±5% |

The control logic is the module `dahtex_ctrl` (`rtl/`). In the routed logic of commit fd4c0de, DIV reaches one clock buffer (BUFx8), whose input is 0.94 fF at the fast Liberty corner and 0.80 fF at the slow one, over 1.34 fF of wire from the extraction, so the macro's DIV sees 2.28 fF beyond its own wire (`flow/div_load.py`, which reads the routed result with OpenROAD). Every bench deck with DIV carries that load, its wire part scaled with the corner's wire load.

| Port | Direction | Clock | Meaning |
|---|---|---|---|
| PCLK, PRESETn | in | | APB clock (designed and timed for 100 MHz), asynchronous active-low reset |
| PSEL, PENABLE, PWRITE, PADDR[11:0], PWDATA[31:0] | in | PCLK | APB target |
| PRDATA[31:0], PREADY, PSLVERR | out | PCLK | PREADY is always high, PSLVERR flags an unmapped or misaligned address |
| REF | in | | the same 250 MHz reference |
| DIV | in | | the macro's DIV |
| EN, SETTLE, HOLD, STEP[1:0], BAND[5:0], ICP[5:0] | out | REF | to the macro's pins of the same names |
| PSEL_DIV, S[2:0] | out | REF | to the macro's PSEL and S0 to S2 |
| LOCKED | out | REF | the sequencer is in LOCKED with no reference loss pending (STATUS bit 0 reads it through PCLK) |
| IRQ | out | PCLK | any enabled sticky or calibration status bit |

The PCLK frequency of 100 MHz is an assumption about the SoC. The logic's timing was closed for it, for REF at 250 MHz, and for DIV at up to 667 MHz, which covers the fastest band divided by 20 during the band search.

## Registers

Addresses are byte addresses of 32-bit words. Bits not listed read 0 and are ignored on write.

| Address | Name | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x000 | CTRL | 0 | EN | RW | 0 |
| | | 1 | START (a write of 1 starts or restarts the calibration, or with MANUAL set releases the loop) | W, reads 0 | 0 |
| | | 2 | MANUAL (band and current from this register) | RW | 0 |
| | | 13:8 | MANUAL_BAND | RW | 32 |
| | | 21:16 | MANUAL_ICP (0 is stored as 1) | RW | 32 |
| 0x004 | DIVIDER | 0 | PSEL | RW | 1 |
| | | 6:4 | S (5 to 7 are stored as 4) | RW | 1 |
| 0x008 | SETTLE | 11:0 | REF cycles of settling at each STEP | RW | 300 |
| | | 31:16 | FLOOR_WAIT, REF cycles with SETTLE low and the loop held at the end of BIAS | RW | 32768 |
| 0x00C | STATUS | 0 | LOCKED | RO | 0 |
| | | 1 | LOL, loss of lock (write 1 to clear) | W1C | 0 |
| | | 2 | REF_LOST (write 1 to clear) | W1C | 0 |
| | | 3 | CAL_DONE, a calibration ended with the loop released (write 1 to clear) | W1C | 0 |
| | | 4 | CAL_FAIL, a calibration ended without a band or code (write 1 to clear) | W1C | 0 |
| | | 10:8 | STATE | RO | 0 |
| | | 21:16 | BAND | RO | 32 |
| | | 29:24 | ICP | RO | 32 |
| 0x010 | MEASURE | 15:0 | Kvco count difference, two's complement | RO | 0 |
| | | 25:16 | count of the chosen band over 256 cycles (1023 at most) | RO | 0 |
| 0x014 | IRQ_ENABLE | 4:1 | enables for STATUS bits 4:1 | RW | 0 |
| 0x018 | TRIM | 13:0 | K, the pump code times the Kvco count difference | RW | 8397 |

The states read in STATUS are OFF (0), BIAS (1), SEARCH (2), KVCO (3), ACQUIRE (4), LOCKED (5) and FAILED (6). How each is left is described in the control logic's design notes (`doc/logic.md`).

The calibration sets ICP = (2K + d) div (2d) from the Kvco count difference d (MEASURE), and ends in CAL_FAIL when d is zero or below or that code lies outside 1 to 63. The product of code and difference, and so the loop gain Icp·Kvco/N, stays near K at every band and N. The reset K puts the model's loop bandwidth at 11.31 MHz at tt with this design's loop filter and the pump's chord slope (the model bench, which takes the slope over ±2 ps in lock, gives 11.0 MHz at tt in CI's run of 28b7312), and the bandwidth moves nearly in proportion to K (8.89 MHz at 6718 and 13.99 MHz at 10076, from the model's loop at tt in `model/trim.py`). A write of TRIM reaches the sequencer through its own copy in the REF domain, which keeps the last value while PCLK is stopped.

The loop gain is held to ±20% by the sum of the lines below, taken at the codes that the corners use (16 to 22 at tt and ss, 11 and 12 at ff, from the pump bench and the model's calibration by hand on 3f294d1).

| Loop-gain line, every corner and N | ± |
|---|---|
| Count difference over 4096 cycles (±2 counts of at least 382) | 0.5% |
| Ladder step | 2% |
| Pump slope against K's, over corners | 5% |
| ICP rounding, half a step at the lowest code used (11, ff at N = 20) | 4.55% |
| Icp·R over the passive spread, and mirrors | 7% |
| The floor's step when SETTLE falls, left between the two counts after FLOOR_WAIT (ss) | 0.2% |
| Sum | 19.3% |

## Bring-up

Every register resets to a working value, so a bring-up at 6.25 GHz (N = 25) with this design's loop filter needs no writes but EN and START. A bring-up is:

1. Hold PRESETn low until PCLK and REF run, then release it. Every output is known during and after reset, even with REF or DIV still.
2. Write DIVIDER with the divide ratio, unless it is N = 25 (PSEL = 1, S = 1, the reset value).
3. Write SETTLE only if the loop filter differs from this design's (300 REF cycles is at least 6 R·C1 at the slowest passives), and TRIM only to move the loop bandwidth or for another filter.
4. Write CTRL = 0x1 (EN). The bias starts with SETTLE high for 1024 REF cycles (4.1 us), and the loop then stays held for FLOOR_WAIT cycles (131 us at reset) while the floor relaxes from the step that SETTLE's fall leaves.
5. Write CTRL = 0x3 (EN and START). The search takes about 12 us and the two Kvco counts with their settling about 37 us. In the logic bench on revision 7abe8b6 (RTL around the model) the bring-ups lock 56 to 57 us after reset.
6. Poll STATUS until LOCKED (bit 0) or CAL_FAIL (bit 4) is set, or enable them as interrupts in IRQ_ENABLE, or watch the LOCKED pin. Read BAND, ICP and MEASURE for the record.

PCLK may be gated once the loop is locked. The sequencer keeps its own copy of every setting, so it relocks after a loss of lock or a lost reference, and searches again after a second loss within 1 ms, with PCLK stopped. The LOCKED pin follows it, and STATUS catches up when PCLK runs again.

A new N is written to DIVIDER while enabled. The sequencer then holds the loop and searches again, because the old band may leave too little tuning for drift. A write of START restarts the calibration from any state after BIAS. LOL and REF_LOST stay set until written 1. With MANUAL set, BAND and ICP follow CTRL, and a write of START releases the loop straight after BIAS. Note that a manual band far from the target can run the ring past the prescaler's speed. The loop then runs away until the V2I's tails, which bound its current, stop it, so a manual band should be chosen from the band centres of the oscillator bench.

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

The rows lock_slope_ratio, floor_noise, floor_settle, reference_ratio, reference_held_low, reference_held_high, drift_margin, ring_headroom, the regulator's rows (ldo_psrr, ldo_psrr_10mhz, ldo_phase_margin, ldo_start, ldo_load_step, ldo_iq and ldo_noise_jitter) and the supply rows (supply_jitter, supply_jitter_stretch and supply_tone_ps) are the project's own, and the others are the specification's. lock_typical, power and the logic's and flow's rows are judged once, as the specification sets them, and supply_tone_ps is judged at tt in CI, with ss and ff run by `make tone`. ldo_load_step reads 0 ns because the band switch moves the rail by only 1 to 40 uV.

## How the figures are made

The ring's floor current comes from the ring reference, a Vgs across a capacitor switched at REF less a supply trim across a second one, so it goes as C V f_REF with capacitors of the bank's own kind. The ring's I/C then does not follow the passives, and the served bands stay mid-bank at every crossing of process and passives (`doc/notes/ring-reference-switched-capacitor.md`). Without REF, a large resistor beside each switched capacitor keeps the ring running at 0.24 to 0.41 of its current (reference bench, ss and ff), which the reference bench checks with REF held low and held high. While SETTLE is high, a start-up pull-down on the floor diode's node mirrors the diode's shortfall against its sink about 64 times, so 1.5 us after EN's rise the ring's current is 82% of its held level at ss-cold and 93 to 94% at tt and ff-passives-high (`doc/notes/ring-reference-held-start.md`). The floor's gate is low-passed by 250 kOhm and 128 pF, and the V2I's tail gate by 1 MOhm and 32 pF, which SETTLE bypasses while the bias starts. Decks that cannot switch use the block's averaged view, in which each switched capacitor is a resistor of 1/(C f_REF), and the reference bench runs the switched block against it (`reference_ratio`). The drift margin row (a row of the project, not of the specification) is the tuning left after a search at the worst lock point (half a band step from the centre and one search count further) less the band centre's move from -40 to 125 C and from 0.665 to 0.735 V at a fixed code, for the worst band that serves 5.0 to 7.0 GHz. `make ramp` calibrates the model at one temperature end with the bench's drift and ramps it to the other at 1 C/us, both ways, at the worst lock points of the least-margin band of each corner. All 12 runs hold lock, with at most 0.087 V of the 0.25 V tuning used (`doc/ramp.md`, model, from the oscillator results of revision 56e084c, whose ring current domain is scaled by two, and the trim K of 3f294d1).

The jitter is an estimate from simulated sensitivities and device noise, worked out at N = 20, 25 and 28 with each N's own band and pump code, and the worst N is judged. At each N the ring's impulse sensitivity comes from 24 small charge kicks in one transient at that band (12 each on RINGOUT and R2, 6 cycles apart; R3 takes R2's), and each device of the ring's stages is taken from `.noise` at 24 points of the cycle, with its flicker weighted by the sensitivity over its own part of the cycle. To that are added `.noise` of the bias and V2I into IRING, of the pump during its overlap and of the PFD's and divider's last stages, and both filter resistors. REF's edges are taken as noiseless. The ring reference's switched capacitors add their current noise into the ring through the same current gain as the V2I, and their ripple at REF gives a pair of spurs at ±250 MHz, outside the jitter's band, printed as reference_ripple_spur_dbc. The kit's model cards leave flicker noise at BSIM-CMG's defaults. At tt the ring's figure of merit at the worst N is 162.4 dB on VDD and 165.3 dB on the ring's own rail (IRING's voltage times its current), at the ceiling for an inverter ring, so the ring's noise here is probably optimistic (CI's run of 28b7312). The floor_noise row holds the ring current's relative noise at 1 MHz, from the bias, the ring reference and the V2I, to the budget of 4e-16 per Hz at every corner. With the ring's current domain scaled by two it holds at every corner, at 2.63e-16, 2.17e-16 and 3.58e-16 per Hz at tt, ss and ff with the regulator's own noise inside (CI's run of 0bea655). The phase noise by source is plotted in `doc/plots/phase_noise_tt.png`.

The loop bench calibrates the loop as the logic does. It takes the band from the logic's binary search on oscillator runs, converts the ring's frequencies at STEP 1 and 2 into the DIV counts of two 4096-cycle windows, and sets ICP to the trim K over the count difference (`model/calibration.py`, K from `rtl/dahtex_trim.svh`). The whole loop on transistors takes 14 to 22 minutes a corner here (`doc/loop.md`), so the bench uses the specification's two runs in its place. The settling run has the bias, PFD, pump and filter on transistors and the ring and divider behavioural, fitted to the oscillator deck at the band, and runs 80 reference cycles from a 200 ps lead. It gives the held cycles and the model comparison, in which the model runs the same loop from that run's own start and the row is the rms difference of the two phase-error sequences, each less its settled mean, over the run's rms. The second run is ten reference cycles of the whole loop on transistors, started in lock with REF 20 ps ahead. It must show 25 CLKOUT periods in every DIV period and a correction of the right sign, and it gives the spur and the power. The lock transient and the model's trace are plotted in `doc/plots/lock_tt.png`. `make loop` runs the whole loop on transistors at every corner and records it in `doc/loop.md`.

The pump's sources never switch off. Each is steered by a switch pair either into its output or into a dump node that a unity-gain buffer holds at that output's voltage, so the drain node hardly moves when a pulse starts. The chord of the charge slope through ±20 ps is 0.93 to 0.98 of the DC current at the three corners. The switching edges kick the steering switches' drains, and 2 pF on each of the sources' and sinks' bias lines keeps that kick off the other sources, so the slope within ±2 ps of lock stays within 10% of the chord through ±20 ps (row lock_slope_ratio). The model's bandwidth, peaking and jitter take the ±2 ps slope, which the loop sees in lock. The pump's reference current is a Vgs over a resistor of the filter's kind, so Icp R stays within 3.2% over the corners, and the ladder's steps are 50 uA of bias current through matched resistors (`doc/notes/cp-drain-charge.md`).

The static phase error comes from the pump bench. For each of 30 fixed seeds (1 to 30) it gives every transistor of the bias, PFD, pump and filter a threshold offset (`delvtrand`) drawn with a sigma of 10 mV on one fin, divided by the square root of its fin count. It then finds the REF to DIV offset at which the net differential charge of one reference edge is zero, at lock offsets of 0 and +-0.25 V differential, at each corner's calibrated code and at the lowest code found at any corner or crossing, and the row is the worst of the three |mean| + 3 sigma. The reset overlap at the switches is 16 to 28 ps at the corners, against the 45 ps of the budget (`doc/notes/pump-static-phase-error.md`).

The logic's flow bench synthesises the same SystemVerilog that the logic bench simulates, places and routes it with the stock OpenROAD flow for asap7, and times the routed block with its extracted parasitics in one OpenROAD session a corner, at the slow and fast Liberty corners with a 5% derate. PCLK is timed at 100 MHz, REF at 250 MHz and DIV at 667 MHz. Two-flop synchronisers have no requirement into their first flop, and the handshakes' held words and the Gray count are bounded by one period of the clock that guarantees them.

## Supply noise and the ring's regulator

A ring turns supply noise into jitter, and a serial-link PHY's supply carries its neighbours' noise. Without a regulator a 10 mV tone on VDD moves the output by 69.3 / 63.5 / 98.5 ps peak at worst from 100 kHz to 100 MHz at tt / ss / ff (`make supply` on 0bea655 with the rail tied to VDD, model's closed loop), almost all of it the output conductance of the sources that feed IRING, whose drains sit about 0.3 V under VDD.

The regulator `dahtex_ldo` is a PMOS pass device (12000 fins) from VDD to a rail VREG, with a two-stage error amplifier, a Miller capacitor with a zero resistor and 400 pF on the rail. VREG carries whole current families: the ring reference, the V2I and the ring's PMOS wells, so the floor's gate reference, its source and the ring reference's supply trim move together. The bias, the pump and the divider stay on VDD. Its reference is VDD through a divider of matched resistors to 0.97 VDD, filtered near 1 kHz by 150 pF, because an absolute reference's process spread would take the whole dropout. SETTLE switches a copy of the divider at a thousandth of the resistance onto the reference, so the rail starts with the bias, and the amplifier's currents come from the bias block's NCEIL. The top level's pins do not change.

| Pin | Direction | Meaning |
|---|---|---|
| EN | in | enables the regulator with the bias; while EN is low the pass device is off |
| SETTLE | in | high for the BIAS state, switches the fast divider onto the reference |
| NCEIL | in | the bias block's NMOS mirror gate, for the amplifier's tail and sink |
| SENSE | in | the rail as the amplifier sees it, tied to VREG in the top level |
| VREG | out | the ring domain's rail |
| VDD, VSS | supply | |

The dropout is what the headroom allows, and that sets the rejection. At 0.665 V and 125 C the floor's upper device had 73 mV above Vdsat at ss, so the rail may drop only about 20 mV (20.9 / 19.8 / 22.0 mV at tt / ss / ff, ldo bench in CI's run of 0bea655). With 20 mV across it the pass device is in triode with a gds near I/Vds (116 mS at tt), and the rail then rejects 11.7 / 7.6 / 14.2 dB at worst and 15.0 / 8.3 / 21.9 dB at 10 MHz (same run), against rows of 20 and 30 dB. Thirteen compensations were tried and recorded (`doc/notes/ldo-compensation.md`), and none holds 20 dB near the loop's crossing with 45 degrees of margin. About 70 to 100 mV of dropout would give 14 to 19 dB more, and that room needs a lower IRING (`doc/notes/ldo-form.md`). With the regulator a 10 mV tone moves the output by 9.6 / 22.3 / 5.9 ps (`supply_jitter`, model, CI's run of 0bea655), and the whole loop on transistors from lock by 7.93 ps at tt (`supply_tone_ps`, 0.91 of the model's figure at 11.25 MHz) and by 16.48 and 5.68 ps at ss and ff (`make tone` on 0bea655, `doc/tone.md`), against 42.3, 41.7 and 59.7 ps without the regulator, so both rows stay open.

The regulator costs 20 mV of the sources' headroom, which took `ring_headroom` from 73.3 to 54.1 mV at ss, and its own current is 8.6 / 7.0 / 10.9% of the ring's (`ldo_iq`). The loop draws 2.26 mW at tt against 2.22 mW before. Its output noise is 7.9 / 9.9 / 6.2 nV/√Hz at 1 MHz at tt / ss / ff and adds 0.19 to 0.22 ps rms of jitter through the rail's gain (`ldo_noise_jitter`). It is part of the model bench's `.noise` of the ring current, so the jitter row counts it once, and the phase-noise plot draws it as a share of the bias and V2I's curve. The ring reference's feed and follower were reworked so that every device of the ring reference and the V2I that must be saturated keeps 50 mV on the rail, which `ring_headroom` now judges (`doc/notes/ring-reference-headroom.md`). `doc/plots/supply.png` shows the output's deviation against the tone's frequency with and without the regulator.

The divider and the buffer add 0.65 / 0.91 / 0.41 ps and 0.87 / 1.21 / 0.61 ps of their own at worst (supply bench, same run), against the 0.4 and 0.2 ps that the budget gives them. A DIV retimed from a quiet copy of PRE_IN, with the buffer's last stages on a quiet rail of its own, brought them to about 0.005 and 0.02 ps in block runs, and is kept on the branch `quiet-rail`, not in the top level, because the loop, edge and pump decks that drive DIV do not carry its pins yet.

## Wire loads doubled

Nothing analog is drawn yet, so each corner bench was run again with every local net's wire load doubled from 0.15 to 0.30 fF (`make wires`). The full table, with every corner and the run each figure came from, is the margins table (`doc/margins.md`). Those runs are of revision 720e3c2 (schematic), whose circuits are those of CI's run of 094da48, before the ring's regulator and the ring reference's rework, and `make wires` was not run again since. Every row holds at both loads. The largest losses of margin are the drift margin at ss (0.28 points) and the static phase error at ss (0.25 ps). The table gives each row's least margin over the corners at each load, and the largest move of a margin between the two.

<!-- margins: begin (written by doc/datasheet.py from the margins table's record; do not edit) -->
| Row | Limit | Least margin at 0.15 fF | Least margin at 0.30 fF | Largest move |
|---|---|---|---|---|
| band_overlap | at least 3 % | 13.27 | 13.36 | +0.118 |
| range_low | at most 5 GHz | 1.418 | 1.419 | +0.00152 |
| range_high | at least 7 GHz | 3.295 | 3.233 | -0.0618 |
| bandwidth | 8 to 16 MHz | 3.185 | 3.287 | +0.167 |
| peaking | at most 2 dB | 0.6393 | 0.6531 | +0.0139 |
| jitter | at most 4 ps | 2.733 | 2.743 | +0.00999 |
| jitter_stretch (stretch) | at most 3 ps | 1.733 | 1.743 | +0.00999 |
| relock | at most 2 us | 1.328 | 1.332 | +0.02 |
| static_phase_error | at most 10 ps | 2.007 | 1.755 | -0.252 |
| lock_typical | at least 20 cycles | 14 | 13 | -1 |
| lock_corners | at least 20 cycles | 14 | 10 | -5 |
| spur | at most -32 dBc | 11.64 | 11.67 | +2.21 |
| spur_stretch (stretch) | at most -35 dBc | 8.639 | 8.669 | +2.21 |
| power | at most 20 mW | 17.78 | 17.77 | -0.0119 |
| model_match | at most 20 % | 16.58 | 14.55 | -2.5 |
| supply_tone_ps | at most 2 ps | not run | not run | |
| lock_slope_ratio | 0.9 to 1.1 | 0.0761 | 0.04633 | -0.0363 |
| floor_noise | at most 4e-16 /Hz | 7.086e-17 | 7.086e-17 | -1e-21 |
| floor_settle | at most 4.096 us | 2.164 | 2.164 | -0.000206 |
| reference_ratio | 0.95 to 1.05 | 0.04208 | 0.04107 | -0.00146 |
| reference_held_low | 0.1 to 1 | 0.1393 | 0.1393 | +8e-06 |
| reference_held_high | 0.1 to 1 | 0.1466 | 0.1466 | +9e-06 |
| drift_margin | at least 0 % | 4.102 | 3.823 | -0.279 |
| ring_headroom | at least 50 mV | 23.27 | 23.14 | -0.135 |
| ldo_psrr | at least 20 dB | not run | not run | |
| ldo_psrr_10mhz | at least 30 dB | not run | not run | |
| ldo_phase_margin | at least 45 deg | not run | not run | |
| ldo_start | at most 1 us | not run | not run | |
| ldo_load_step | at most 200 ns | not run | not run | |
| ldo_iq | at most 15 % | not run | not run | |
| supply_jitter | at most 2 ps | not run | not run | |
| supply_jitter_stretch (stretch) | at most 1 ps | not run | not run | |
| ldo_noise_jitter | at most 0.5 ps | not run | not run | |
<!-- margins: end -->

## Crossings

The corners pair slow transistors with a low supply, high temperature and high passives, and fast ones with the opposite. Each block's shortest bench was also run once at the crossings that the specification's ranges allow (`make crossings`, whose full table is `doc/crossings.md`). With the ring's current domain scaled by two, every row holds at all four crossings: floor_noise reads 1.7e-16 to 3.3e-16 per Hz, the drift margin 5.0 to 8.7%, the headroom row 94 to 157 mV (each crossing at its own supply and temperature) and the REF-held rows 0.22 to 0.54. The table is from `make crossings` on revision 83e429c, with the settle and reference benches run again on 43a9375, whose settle deck gives EN and SETTLE a nodeset after the operating point with EN low failed at ss-cold. `make crossings` was not run again after the ring's regulator and the ring reference's rework, so the table is of the circuits before them. The rework's own runs at the crossings (the headroom with the rail 20 mV below VDD, and the settle and reference rows, `doc/notes/ring-reference-headroom.md`) were made on the reworked ring reference with an ideal rail.

<!-- crossings: begin (written by doc/datasheet.py from the crossings table's record; do not edit) -->
From the runs of revision 43a9375 and 83e429c, schematic.

| Row | Limit | ss-cold | ff-hot | ss-passives-low | ff-passives-high |
|---|---|---|---|---|---|
| band_overlap (osc.overlap_min_pct) | at least 3 % | 20.67 met | 25.06 met | 22.62 met | 22.45 met |
| range_low (osc.f_low_ghz) | at most 5 GHz | 3.232 met | 4.01 met | 3.696 met | 3.368 met |
| range_high (osc.f_high_ghz) | at least 7 GHz | 11.16 met | 10.43 met | 9.982 met | 11.08 met |
| bandwidth (model.bw_mhz) | 8 to 16 MHz | 11.27 met | 12.85 met | 12.89 met | 11.21 met |
| peaking (model.peaking_db) | at most 2 dB | 0.6936 met | 1.294 met | 1.267 met | 0.6962 met |
| jitter (model.jitter_ps) | at most 4 ps | 1.02 met | 1.246 met | 1.112 met | 1.118 met |
| jitter_stretch (stretch) (model.jitter_ps) | at most 3 ps | 1.02 met | 1.246 met | 1.112 met | 1.118 met |
| relock (model.relock_us) | at most 2 us | 0.644 met | 0.304 met | 0.312 met | 0.644 met |
| static_phase_error (pump.spe_ps) | at most 10 ps | 6.137 met | 6.889 met | 6.577 met | 5.765 met |
| lock_slope_ratio (model.icp_slope_lock_ratio) | 0.9 to 1.1 | 1.005 met | 1.018 met | 1.023 met | 0.9806 met |
| floor_noise (model.v2i_relative_1mhz_per_hz) | at most 4e-16 /Hz | 1.659e-16 met | 3.333e-16 met | 2.718e-16 met | 2.122e-16 met |
| floor_settle (settle.floor_settle_us) | at most 4.096 us | 1.879 met | 1.045 met | 1.292 met | 1.782 met |
| reference_ratio (reference.ref_ratio) | 0.95 to 1.05 | 1.012 met | 1.011 met | 1.008 met | 1.008 met |
| reference_held_low (reference.ref_held_low_ratio) | 0.1 to 1 | 0.1421 met | 0.5306 met | 0.4185 met | 0.2193 met |
| reference_held_high (reference.ref_held_high_ratio) | 0.1 to 1 | 0.145 met | 0.5402 met | 0.425 met | 0.2222 met |
| drift_margin (osc.drift_margin_pct) | at least 0 % | 7.271 met | 4.996 met | 8.747 met | 7.986 met |
| ring_headroom (osc.headroom_mv) | at least 50 mV | 94.26 met | 124.1 met | 103.9 met | 156.9 met |
| ldo_psrr (ldo.psrr_worst_db) | at least 20 dB | not run | not run | not run | not run |
| ldo_psrr_10mhz (ldo.psrr_10mhz_db) | at least 30 dB | not run | not run | not run | not run |
| ldo_phase_margin (ldo.phase_margin_deg) | at least 45 deg | not run | not run | not run | not run |
| ldo_start (ldo.start_us) | at most 1 us | not run | not run | not run | not run |
| ldo_load_step (ldo.load_step_ns) | at most 200 ns | not run | not run | not run | not run |
| ldo_iq (ldo.iq_pct) | at most 15 % | not run | not run | not run | not run |
<!-- crossings: end -->

## Plots

| Plot | What it shows | Source |
|---|---|---|
| `doc/plots/tuning.png` | every band at VCP - VCN = -0.25, 0 and +0.25 V, at tt, ss and ff | schematic, oscillator bench |
| `doc/plots/lock_tt.png` | the phase error of every reference cycle from a 200 ps start, transistors and model, and the differential control | schematic and model, loop bench at tt |
| `doc/plots/phase_noise_tt.png` | the closed-loop phase noise of each source at the N with the largest jitter, with the integrated jitter | model estimate, model bench at tt |
| `doc/plots/logic_layout.png` | the routed control logic | routed layout, the flow bench |
| `doc/plots/supply.png` | the output's peak deviation for a 10 mV tone on VDD against the tone's frequency, every path summed, with the ring's regulator and with its rail tied to VDD, at tt, ss and ff | model, fed by block runs of the schematic (`make supply`) |

`doc/plots.py` made the first three from CI's sign-off run on a clean clone of revision 0bea655 (`make plots`), and the supply plot from `make supply` at tt, ss and ff on the same revision. `flow/plot.py` made the layout plot from the flow bench's routed result in CI's run of 094da48, whose logic is unchanged.

## What was not run

No analog block has been drawn, so there is no DRC, LVS or extracted netlist for the PLL. Every net carries an estimated 0.15 fF instead, and the wire loads doubled stand in for a layout's margins. The control logic was placed and routed by the stock flow and timed with OpenSTA at the slow and fast corners. The flow's own `make lvs` fails as installed, so the routed logic has no LVS, and neither IR drop nor crosstalk was analysed.

In the sign-off the loop runs as the specification's two runs: the settling run, with the ring and divider behavioural, for 80 reference cycles from a 200 ps phase error, and ten reference cycles of the whole loop on transistors from lock. The whole loop on transistors for 80 cycles from the same start is run by `make loop` and recorded in `doc/loop.md`, not in CI. Cold start, the band search, the Kvco measurement, relock and the temperature ramp run in the phase-domain model and in the logic bench around it, not on transistors. The jitter and the phase noise are estimates from `.noise` and the ring's impulse sensitivity, because ngspice has no periodic noise analysis and its devices are silent in transient. REF's edges are taken as noiseless, the ring reference's noise and ripple are included, and the kit's model cards leave flicker noise at BSIM-CMG's defaults, so the ring's low-offset noise is probably optimistic.

Mismatch was run only in the pump bench (30 fixed seeds of threshold offsets in the bias, PFD, pump and filter). The ring, its bank, the V2I and the divider were simulated without mismatch. Supply noise reaches the sign-off by two runs: the supply bench, which measures each path on transistors block by block and sums them through the model's loop, and the tone bench, the whole loop on transistors from lock with two tones on VDD, which CI runs at tt alone and `make tone` at ss and ff (`doc/tone.md`). Neither carries the regulator's load steps from the search on the whole loop, only the band switch of the ldo bench.

At the crossings only the oscillator, model, pump, reference and settle benches and the divider's and pump's block decks were run, not the closed loop on transistors.

A manual band far from the target, or a prescaler running past its speed, was not simulated on transistors. The loop's recovery from such a runaway rests on the V2I's bounded tails and on the loss-of-lock detector in the logic bench.
