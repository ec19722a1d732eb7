# PFD: OUTB ahead of OUT

Each flip-flop drove OUT through an inverter from the node `inv` and OUTB from the same node through an always-on pass gate of 20 and 24 fins. The pass gate is faster than an inverter into the same load, so UPB and DNB crossed mid-rail 2.7 to 4.6 ps before UP and DN on both edges (pfd_overlap, ss the worst). On every edge one steering pair of each side was then left with both switches off for longer than the other.

Fix: OUTB has two drivers. The pass gate, now 8 and 10 fins, still leads OUT, and an 8-fin inverter from OUT lags it, so OUTB crosses within 1.2 ps of OUT at every corner and keeps a fast edge. The inverter has no path back to OUT, so OUT stays a plain function of `inv`.

Two simpler forms were tried first and dropped:

- The pass gate alone, cut to 4 and 8 fins, crossed within 1.2 ps of OUT at every corner, but OUTB's edge became slow. The pump's ±2 ps slope then rose to 1.30 times its chord at tt, from 1.22 (see the note on the pump's slope at lock).
- The pass gate at 6 and 12 fins with a latch of 4-fin inverters across OUT and OUTB crossed within 0.6 ps, with a ratio of 1.15 at tt. The latch makes OUT and OUTB a bistable pair, so the model bench's edge-noise deck, which drives `inv` to find OUT's switching point, held UP at 0.10 V, and the pump bench's leakage run at ss found its operating point with UP high (37.6 µA read as leakage).

The figures below are pfd_overlap runs at each corner (schematic), with the PFD of e19fdfd and with the one committed with this note, both on the deck of this change, which prints the margins further down. A skew is the complement's mid-rail crossing less the output's, so a negative skew means UPB or DNB leads.

| Corner | UPB skew, rise / fall (ps), before | After | Overlap (ps), before | After |
|---|---|---|---|---|
| tt | -3.45 / -2.87 | 0.20 / 0.85 | 19.85 | 20.85 |
| ss | -4.55 / -3.94 | 0.22 / 1.18 | 26.92 | 28.59 |
| ff | -2.66 / -2.22 | 0.19 / 0.58 | 15.47 | 16.16 |

DNB moves within 0.05 ps of UPB. The PFD's supply rises from 6.5 to 7.8 µA at tt, 6.4 to 7.7 µA at ss and 7.6 to 9.2 µA at ff, and the reset overlap grows by 0.7 to 1.7 ps, because OUT now also drives the inverter. The model bench's edge-noise deck holds UP and DN at 0.350 V at tt as before.

## Make before break

Mid-rail alignment does not make a steering pair make before it breaks. The switches' sources sit near the 0.35 V common mode, so a 32-fin slvt switch carries a tenth of the pump's current only with its gate about 0.15 V past the common mode (below 0.20 V for a p switch, above 0.50 V for an n switch, tt). Two rail-to-rail complements that cross at mid-rail leave both switches of a pair off while they pass that band, and the drain node floats. The source pair wants the falling gate ahead and the sink pair the rising one, and both pairs of a side share UP and UPB, so no skew of UPB makes both pairs overlap.

pfd_overlap and the pump's slope runs now print each pair's margin on both edges (`up_source_rise_margin_ps` and so on, positive when the switch that turns on reaches that level before the other leaves it). With the old PFD, on each edge one pair of a side had -0.6 to -2.8 ps and the other -4.6 to -10.7 ps (pfd_overlap, ff to ss). Now every pair has -2.3 to -7.3 ps, the sink pair on the rising edge the worst. Overlapping pairs would need the source and sink switches on gate signals of their own, which the pump's ports do not carry.

## The pump bench's idle state

With no REF or DIV edge nothing resets the flip-flops, so the pump bench's leakage run, an operating point with the pulses off, can land on either state of each flip-flop or between them. The old PFD happened to land clear. With the PFD above it landed with both states at 0.37 V (3.4 µA read as leakage at ss). `pump_edge.sp` now holds both states clear through 10 kOhm while its `pulses` parameter is 0, and through 1e15 ohm otherwise. The leakage figures at ss are again those of CI's run of d3b39ad (74.6 nA at the common mode).

The pump bench (`signoff sim signoff/dahtex.toml pump --corner CORNER -j 1`, 30 seeds) on this change, against CI's run of d3b39ad:

| Corner | static_phase_error (ps), d3b39ad | Now | Overlap (ps), d3b39ad | Now | CPU minutes now |
|---|---|---|---|---|---|
| tt | 5.58 | 4.72 | 20.73 | 21.65 | 2.1 |
| ss | 7.53 | 6.55 | 27.42 | 29.04 | 2.2 |
| ff | 4.92 | 4.34 | 16.31 | 16.93 | 2.3 |
