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

pfd_overlap and the pump's slope runs now print each pair's margin on both edges (`up_source_rise_margin_ps` and so on, positive when the switch that turns on reaches that level before the other leaves it). With the old PFD, on each edge one pair of a side had -0.6 to -2.8 ps and the other -4.6 to -10.7 ps (pfd_overlap, ff to ss). Now every pair has -2.3 to -7.4 ps, the sink pair on the rising edge the worst. Overlapping pairs need the source and sink switches on gate signals of their own.

We tried making those gates inside the pump, with its ports unchanged, and dropped it. On each side an inverter from UPB gave a late copy of UP, and one from UP a late copy of UPB. The switches took UP widened by its late copy (high from UP's rise to the copy's fall) and the dumps took UP narrowed by it (high from the copy's rise to UP's fall), each in the polarity its pair needs. Each of the four gates was a NAND or a NOR on the true or the complement pair followed by an inverter, of 36 fins for the switches and 25 fins for the dumps, so UP and UPB carried equal loads. The dummies stayed on the complement of their switch's gate. In every pair the switch that turns on then leads the one that turns off, and pfd_overlap and the slope runs read the margins on these gates inside the pump.

The first sizing overlapped each pair by 3.4 to 5.1 ps at the margin's level. The pump bench at ss then read a static phase error of 12.34 ps, against 7.98 ps on 403aac5, with the spread at the +0.25 V lock point up from 1.41 to 2.50 ps. The spread followed the time for which both switches of a pair conduct, not the new gates' own mismatch. With the late copy's inverter doubled the error fell to 10.64 ps, and `bench/pump.py` at ss with no mismatch on the new gates gave 10.50 ps. Weak devices on the side of each gate that turns a switch on (3 to 5 fins) then cut the margins to those below. The figures are pfd_overlap runs of the schematic (`python3 -m bench.spice bench/pfd_overlap.sp --corner C`), on 403aac5 and with the gates, and each range covers the eight margins.

| Corner | Margins (ps), 403aac5 | With the gates | Overlap (ps), 403aac5 | With the gates | Pump supply (µA), 403aac5 | With the gates |
|---|---|---|---|---|---|---|
| tt | -4.93 to -3.21 | 1.35 to 1.81 | 20.86 | 20.94 | 390.5 | 398.8 |
| ss | -7.37 to -5.39 | 1.29 to 2.09 | 28.61 | 28.74 | 342.4 | 350.9 |
| ff | -3.60 to -2.31 | 1.16 to 1.56 | 16.17 | 16.25 | 482.9 | 492.6 |

The PFD's supply rose by 0.5 to 1.0 µA, and UPB's skew stayed within 1.2 ps. The narrowed pulse still reached both rails at ff, 12.9 ps wide at mid-rail. The pump bench (`signoff sim signoff/dahtex.toml pump --corner C -j 1`) gave static phase errors of 6.35, 9.37 and 4.71 ps at tt, ss and ff, within the 10 ps limit, with overlaps of 21.78, 29.16 and 17.04 ps.

The model bench (`signoff sim signoff/dahtex.toml model --corner C -j 1`) lost a row. At ss the ±2 ps slope came out 1.132 times the chord, past the limit of 1.1 on lock_slope_ratio, where the slope runs on 403aac5 (`python3 bench/blocks.py --slope 11 --corner ss`) give 1.024. At tt the ratio fell from 1.009 to 0.940, the chord rose from 0.98 to 1.15 times the DC current and the bandwidth from 11.04 to 14.01 MHz. With the source dumps' gates one fin weaker, which left a least margin of 0.5 ps in pfd_overlap at ss, the slope runs at ss gave 1.132 again, so the change comes with the gates and not with the length of the overlap. At ff the model bench stopped in the slope run at -20 ps, on a time step too small at 1.03 ns at node `refmid`, where on 403aac5 it runs through and gives 0.982. We have not found the cause of the slope's change, so the pump keeps its switches on UP and UPB.

## The pump bench's idle state

With no REF or DIV edge nothing resets the flip-flops, so the pump bench's leakage run, an operating point with the pulses off, can land on either state of each flip-flop or between them. The old PFD happened to land clear. With the PFD above it landed with both states at 0.37 V (3.4 µA read as leakage at ss). `pump_edge.sp` now holds both states clear through 10 kOhm while its `pulses` parameter is 0, and through 1e15 ohm otherwise. The leakage figures at ss are again those of CI's run of d3b39ad (74.6 nA at the common mode).

The pump bench (`signoff sim signoff/dahtex.toml pump --corner CORNER -j 1`, 30 seeds) on this change, against CI's run of d3b39ad:

| Corner | static_phase_error (ps), d3b39ad | Now | Overlap (ps), d3b39ad | Now | CPU minutes now |
|---|---|---|---|---|---|
| tt | 5.58 | 4.72 | 20.73 | 21.65 | 2.1 |
| ss | 7.53 | 6.55 | 27.42 | 29.04 | 2.2 |
| ff | 4.92 | 4.34 | 16.31 | 16.93 | 2.3 |
