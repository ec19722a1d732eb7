# Pump: the slope in lock is steeper than the chord

The model took the pump's gain as the least-squares line through its charge per cycle at −100, −20, +20 and +100 ps (`cp_slope.sp`, one cycle after the first REF edge, 2 ps steps). Close to zero offset the charge is steeper. At tt, code 12 and zero control, with 1 ps steps, the slope is:

| Offsets | Slope |
|---|---|
| ±1 ps | 82.2 uA |
| ±2 ps | 70.6 uA |
| ±5 ps | 64.2 uA |
| ±20 ps | 55.6 uA |

In lock the loop works within a few ps of zero, so its small-signal gain is that of the ±2 ps slope, 1.14 to 1.26 times the chord at the three corners' calibrated codes. The large-signal settling run from a 200 ps lead still follows the chord, because a fit of the model's pump gain to it gives 0.997 times the chord at tt and 1.004 at ss.

The ±2 ps runs need a finer step than the chord's. At 2 ps steps they gave 89.4 uA, at 1 ps 70.6, at 0.5 ps 70.4 and at 0.25 ps 69.8 uA (tt, code 12). The bench runs them at 1 ps, within 1.2% of the finest, for about 30 s a run against 110 s at 0.25 ps.

Fix: `charge_slope` adds the two runs at ±2 ps, and the model bench gives their slope to the loop transfer and the jitter's loop, while relock keeps the chord. The cause of the steeper slope near zero offset is not yet found, so the pump itself is unchanged.

## The step at ff, and the chord over ±20 ps

After DIV was loaded with the routed logic (the stand-ins in `cp_slope.sp` now end in the counters' 10-fin stage), the model bench at ff read the ±2 ps slope as 87.5 µA at code 10, 1.50 times the chord, and the bandwidth as 17.6 MHz. The 1 ps step was the cause. The same two decks, run by hand on the ff netlist of that run:

| Step, reltol | Slope at ff (µA) | Slope at tt (µA) | CPU of one run at ff |
|---|---|---|---|
| 1 ps, 1e-3 | 87.5 | | 34 s |
| 0.5 ps, 1e-3 | 75.8 | | 74 s |
| 0.25 ps, 1e-3 | 76.3 | 64.8 | about 160 s |
| 2 ps, 1e-5 | 75.7 | 66.7 | 22 s |
| 2 ps, 1e-6 | 76.5 | 64.5 | 20 s |
| 1 ps, 1e-5 | 75.3 | 64.6 | 31 s |

The lock runs now step at 2 ps with reltol 1e-6, which `cp_slope.sp` takes as a parameter (1e-3, ngspice's default, elsewhere). The chord is now the line through ±20 ps alone, the chord that the design review names, which saves two runs of each slope. Against the least-squares line through ±20 and ±100 ps it reads 1.5% higher at tt, 0.3% lower at ss and 3.1% lower at ff (the model bench's runs above).
