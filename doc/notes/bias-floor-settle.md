# Bias: the floor's settling with SETTLE

The floor filter (Rfloor 1 MOhm, Cfloor 32 pF) has a time constant of 32 us at tt and 46 us at ss, far longer than the sequencer's BIAS state of 512 REF cycles (2.048 us). While SETTLE is high, Nsettle (nmos_lvt, 16 fins) shorts Rfloor, and PFLOOR follows the floor diode directly. Both ends of the switch sit near 0.33 V, so SETTLE drives its gate without an inverter. At VDD it conducts, and at VSS a Vgs of about -0.33 V holds it off. Off, it adds 1.7e-21 /Hz to the ring current's S_I/I² at 1 MHz at ss, against 3.8e-16 /Hz in total.

The oscillator bench measures the settling in a short transient of the bias and V2I alone, with IRING held at 0.39 V (the running ring's mean at tt and ss). EN and SETTLE rise together and SETTLE falls 2.048 us later. The final ring current comes from an operating point of the same circuit, enabled and with SETTLE low. `floor_settle_us` is the time from EN's rise until the ring current stays within 1% of that final value to the end of the run. The injection is the step of PFLOOR and of the ring current from 1 ns before SETTLE falls to 10 ns after.

| Corner | floor_settle_us | Tail time constant | Left at the fall | Injection at PFLOOR | Ring current step |
|---|---|---|---|---|---|
| tt | 0.84 | 148 ns | 0.42% | -5.7 uV | +54 ppm |
| ss | 1.16 | 227 ns | 0.13% | -4.2 uV | +30 ppm |
| ff | 0.53 | 91 ns | 0.57% | -8.2 uV | +95 ppm |

At the slowest passives (ss) the floor is within 1% at 1.16 us, 0.89 us before SETTLE falls. The first few hundred nanoseconds are a slew, not an exponential. PFLOOR starts at VDD, and Cfloor can only be pulled down by the floor diode's sink (about 30 uA) through the switch. Smaller switches are slower (1.40 us with 8 fins and 1.89 us with 4 at ss), but 32 fins (run with 40 pF at ss) moved the 1 us point only from 4.8% to 3.1%, so 16 fins are kept. The tail's time constant, fitted from 10% to 1%, is the figure to compare with a single-pole model of the settling.

What is left at the fall is not settling. The testbench's 1 GOhm shunt on every node draws current from PFLOOR through Rfloor, and the bypass removes the drop that this and the gate leakage leave across it (0.44 mV at tt). Without the shunt the floor mirror's own gate leakage gives a drop of +0.14 mV at -40 C and +0.45 mV at 125 C at tt (schematic, `.op` of the bias and V2I). Either way it is well inside the 1% band.

## Effect on the other benches

With SETTLE low the circuit's operating point is unchanged. Without the testbench's node shunt the ring current moves by 0.006% at tt. The benches that use the shunt (`rshunt=1e9`) also shunt the switch's internal nodes, which draw about 0.35 nA through Rfloor, so there the ring current reads 0.33% higher at tt than before. The oscillator bench at tt moved by about that much.

| Figure (oscillator bench, tt) | Before | After |
|---|---|---|
| overlap_min_pct | 13.25 | 13.52 |
| f_low_ghz | 2.422 | 2.429 |
| f_high_ghz | 10.88 | 10.90 |
| drift_margin_pct | 3.41 | 3.51 |
| supply_ring_ua | 1470 | 1474 |

## Simulator trouble in the settle run

With the harness's solver options (trap, abstol 1e-10, vntol 1e-5) the settle transient stopped with "timestep too small" on `xbias.enb` about 0.2 ns after EN rose, at tt and ff (oscillator bench's settle run, model). A 10 ps largest step passed but took 50 s for 300 ns. With trap, the ring current also rang by 0.2% from step to step while SETTLE was high, which spoiled the injection figure at tt. The run now uses gear with reltol 1e-5 and a largest step of 1 ns, which passed at all three corners in about 5 s each.

The final current was first taken from a second copy of the bias and V2I in the same deck, enabled and with SETTLE low from the start. In a run with the bypass's gate tied to VSS (ss), the operating point of that deck left the copy's PFLOOR 11 mV from its diode, and the copy's current then drifted by 0.4% during the run. The same copy alone solved correctly, and so did the deck with the gate on SETTLE, so this is the solver and not the circuit. The final current now has an operating-point run of its own.
