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

Fix: `charge_slope` adds the two runs at ±2 ps, and the model bench gives their slope to the loop transfer and the jitter's loop, while relock keeps the chord. The pump itself was left unchanged until the cause was found (below).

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

## The cause: switching kicks on the bias lines

Near zero offset the shorter of the two pulses should carry a fixed charge, since its width is the reset overlap. With 0 V sources in series with each output switch (tt, code 12, one cycle at 2 ps steps and reltol 1e-6), the UP path's charge when UP is the later pulse was 1.11 fC at zero offset, 1.07 fC with DIV 2 to 5 ps early and 1.15 fC with DIV 20 ps early, and the DN path did the same on the other side. The pulses' mid-rail widths differ from the offset by 3% at every offset, so the timing is linear and the current is not.

Every switching edge moves the steering switches' drain nodes, because both switches of a pair are off for a few ps as their gates pass the common mode (see the note on the PFD's output skew). At tt and 20 ps offset `uppdrain` rose by 75 mV and `upndrain` fell by 118 mV. The cascodes under them (480 and 240 fins) couple this onto `vbp` and `vbn`, which moved by up to 21 and 25 mV and took about 20 ps to recover. That changes every source's and sink's current, including those of the side that has not switched yet. The kick of the leading edge falls inside the offset window, so it adds charge in proportion to the offset while the offset is short against the kick, and it has little net area, so the chord over ±20 ps sees little of it.

Each suspect was changed alone in a copy of the cells (not kept) and the ratio of the ±2 ps slope to the ±20 ps chord measured at tt, code 12:

| Change | Ratio |
|---|---|
| none | 1.246 |
| the reset NAND's UP and DN inputs swapped | 1.247 |
| dump capacitors 50 pF in place of 1 pF | 1.246 |
| dummies removed | 1.159 |
| the PFD's outputs aligned by a latch, a form since dropped (see the note on its output skew) | 1.161 |
| 50 pF from `vbp` to VDD | 1.122 |
| 50 pF from `vbn` to VSS | 1.147 |
| 50 pF on both | 1.033 |
| 5 pF on both | 1.034 |
| 2 pF on both | 1.035 |
| 2 pF on both and the latch | 1.020 |

The reset path's asymmetry and the dumps play no part. The dummies and the PFD's edges change how hard the drain nodes are kicked, and the bias lines are where the kick reaches the other side. A slow OUTB edge keeps a pair floating longer, which is why a small pass gate made the kink worse and OUTB's added inverter made it smaller.

Fix: a capacitor on each bias line, from `vbp` to VDD and from `vbn` to VSS, which holds them through the edges. The model bench's slope runs (`python3 bench/blocks.py --slope CODE --corner CORNER`, at the codes that CI's model bench chose on d3b39ad) give these ratios. The first row repeats CI's figures exactly.

| Cells | tt, code 11 | ss, code 14 | ff, code 10 |
|---|---|---|---|
| e19fdfd | 1.224 | 1.158 | 1.357 |
| OUTB's pass gate cut to 4 and 8 fins, a form since dropped | 1.302 | 1.209 | 1.362 |
| the latch, a form since dropped | 1.148 | 1.111 | 1.200 |
| the latch and 1 pF on each bias line | 1.001 | 1.022 | 1.034 |
| the PFD now committed | 1.132 | 1.108 | 1.110 |
| the PFD now committed and 2 pF on each bias line | 1.003 | 1.020 | 0.981 |

With the committed PFD the capacitors raise the chord by 4.6 to 5.9%, because part of the kick's effect was a net loss of current. The ±2 ps slope that the loop transfer takes falls by 10% at ss to 22% at ff against e19fdfd, so the model's bandwidth will fall with it. With the committed PFD and 2 pF in a copy of the cells, the pump bench by hand (`python3 bench/pump.py --corner CORNER`) gave a static phase error of 4.95, 6.65 and 4.65 ps and an overlap of 21.67, 29.05 and 16.95 ps at tt, ss and ff. The model bench at tt without the capacitors (`signoff sim signoff/dahtex.toml model --corner tt -j 1`, 4.9 CPU minutes) read the ratio as 1.132, the same as the slope runs alone, with a bandwidth of 12.48 MHz. The row `lock_slope_ratio` holds `model.icp_slope_lock_ratio` within 0.9 to 1.1.

The capacitors are now in the pump (2 pF times cscale on each line). On the merged cells, with the ring reference that follows the capacitors, the slope runs gave 1.003, 1.020 and 0.977 at tt, ss and ff (codes 12, 14 and 11), and the model bench under signoff (`signoff sim signoff/dahtex.toml model --corner C -j 1`, revision bc1114a) read 1.009, 1.019 and 0.982 at its own codes of 8, 15 and 5, with bandwidths of 10.9, 12.5 and 12.4 MHz. Hold's clamps were not timed with the added capacitance. The hold ladder deck at ss (`python3 -m bench.spice bench/cp_hold.sp --corner ss`) gave steps of 101.5 mV after 1 us, as before.
