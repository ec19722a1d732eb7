# V2I: the floor filter's resistor sets the ring current's noise

The floor carries most of the ring's current, and its relative noise becomes relative frequency noise one to one. The design budget is S_I/I² = 4e-16 /Hz at 1 MHz at ss. It is measured with `.noise` on the bias and V2I (the model bench's V2I noise run), IRING held at the running ring's mean voltage and the current read through that source, over the running ring's mean current. The kit's model cards leave flicker noise at BSIM-CMG's defaults, and every figure here carries that caveat. All runs are schematic.

## Cause

Above the filter's pole the floor gate sees Rfloor's thermal noise as sqrt(4kT/R)/(2πfC), and the 35-times floor mirror turns it into current. The pole keeps the reference's noise out, but not the filter's own resistor. Its share of S_I/I² goes as 1/(R·C²).

On the first bias (0.4 mA ring, floor from the beta multiplier) the figure was 3.0e-15 /Hz at tt, 1.3e-15 at ss and 6.6e-15 at ff. On the compensated floor with Rfloor 1 MOhm and Cfloor 4 pF it was 3.1e-15 at tt and 1.6e-15 at ss (bands 16 and 9 at N = 25), and Rfloor alone gave 2.4e-15 and 1.0e-15 of it.

## Fix

SETTLE now bypasses Rfloor while the bias starts (see the note on the floor's settling), so the filter can be made much slower. Three sizes were tried, each with `.noise` at 1 MHz and its per-device summary at tt and ss.

| Attempt | Rfloor | Cfloor | tt | ss | Rfloor's share at ss | Cost |
|---|---|---|---|---|---|---|
| before | 1 MOhm | 4 pF | 3.1e-15 | 1.6e-15 | 1.0e-15 | |
| 1 | 1 MOhm | 16 pF | 6.2e-16 | 4.4e-16 | 6.6e-17 | four times the capacitor |
| 2 | 4 MOhm | 16 pF | 5.0e-16 | 3.8e-16 | 1.6e-17 | four times the capacitor and the resistor, four times the leakage drop |
| 3 | 1 MOhm | 32 pF | 5.0e-16 | 3.8e-16 | 1.7e-17 | eight times the capacitor, 1.16 us to settle at ss |

Attempt 1 misses at ss. Attempts 2 and 3 meet it by the same amount. In attempt 2 the floor mirror's gate leakage (840 fins) flows through four times the resistance. Without the testbench's 1 GOhm node shunt, PFLOOR then sits 0.54 mV above the diode at -40 C and 1.80 mV at 125 C at tt, against 0.14 and 0.45 mV at 1 MOhm, so the ring current moves by a further 0.5% over temperature and depends four times as much on a leakage that the kit models only roughly. With the shunt the drop at tt is -0.44 mV at 1 MOhm and -1.73 mV at 4 MOhm, so at 4 MOhm the benches would also sit 2.7 mV away from the circuit. Attempt 3 is kept. Its capacitor is the size of one of the loop filter's C1.

The model bench on the final circuit gives 5.0e-16 /Hz at tt and 3.8e-16 /Hz at ss, and the jitter goes from 1.51 to 1.34 ps at tt and from 1.54 to 1.43 ps at ss.

## What is left

With Rfloor's share gone, about 3.7e-16 /Hz at ss and 4.6e-16 at tt remain, which no floor filter reaches. At ss the floor mirror's output pair (Nfloor1 and Nfloor2) gives 1.3e-16 and the beta multiplier's devices (Nbeta1, Rdegen, Nref1a/b, Nref2a/b, Nbeta2) 1.7e-16. The latter reach IRING through the V2I's ceiling gates (PCEIL and NCEIL), which are not filtered, and at tt they give 2.8e-16. The margin at ss is therefore only 4%, and a further cut would have to come from the ceiling gates.
