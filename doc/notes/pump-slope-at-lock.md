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
