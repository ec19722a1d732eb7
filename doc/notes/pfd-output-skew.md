# PFD: OUTB ahead of OUT

Each flip-flop drove OUT through an inverter from the node `inv` and OUTB from the same node through an always-on pass gate of 20 and 24 fins. The pass gate is faster than an inverter into the same load, so UPB and DNB crossed mid-rail 2.7 to 4.6 ps before UP and DN on both edges (pfd_overlap, ss the worst). On every edge one steering pair of each side was then left with both switches off for longer than the other.

Fix: the pass gate is cut to 6 and 12 fins and a latch of 4-fin inverters sits across OUT and OUTB, so the two cross within 0.6 ps of each other at every corner. The p device is twice the n device because OUTB's rise, which the p device passes, still came late with the two equal.

The figures are pfd_overlap runs at each corner (schematic), with the PFD of e19fdfd and with the one of 8785347, both on the deck of 8785347, which prints the margins below. A skew is the complement's mid-rail crossing less the output's, so a negative skew means UPB or DNB leads.

| Corner | UPB skew, rise / fall (ps), before | After | Overlap (ps), before | After |
|---|---|---|---|---|
| tt | -3.45 / -2.87 | -0.20 / 0.41 | 19.85 | 19.84 |
| ss | -4.55 / -3.94 | -0.46 / 0.60 | 26.92 | 27.08 |
| ff | -2.66 / -2.22 | -0.09 / 0.22 | 15.47 | 15.43 |

DNB moves within 0.05 ps of UPB. The latch raises the PFD's supply from 6.5 to 7.3 µA at tt, 6.4 to 7.3 µA at ss and 7.6 to 8.6 µA at ff.

## Make before break

Mid-rail alignment does not make a steering pair make before it breaks. The switches' sources sit near the 0.35 V common mode, so a 32-fin slvt switch carries a tenth of the pump's current only with its gate about 0.15 V past the common mode (below 0.20 V for a p switch, above 0.50 V for an n switch, tt). Two rail-to-rail complements that cross at mid-rail leave both switches of a pair off while they pass that band, and the drain node floats. The source pair wants the falling gate ahead and the sink pair the rising one, and both pairs of a side share UP and UPB, so no skew of UPB makes both pairs overlap.

pfd_overlap and the pump's slope runs now print each pair's margin on both edges (`up_source_rise_margin_ps` and so on, positive when the switch that turns on reaches that level before the other leaves it). With the old PFD, on each edge one pair of a side had -0.6 to -2.8 ps and the other -4.6 to -10.7 ps (pfd_overlap, ff to ss). Now every pair has -2.7 to -8.5 ps, the sink pair on the rising edge the worst. Overlapping pairs would need the source and sink switches on gate signals of their own, which the pump's ports do not carry.

The pump bench (`signoff sim signoff/dahtex.toml pump --corner CORNER -j 1`, 30 seeds) with the PFD of 8785347, against CI's run of d3b39ad, took 1.9 to 2.1 CPU minutes a corner:

| Corner | static_phase_error (ps), d3b39ad | Now | Overlap (ps), d3b39ad | Now |
|---|---|---|---|---|
| tt | 5.58 | 5.03 | 20.73 | 20.66 |
| ss | 7.53 | 6.82 | 27.42 | 27.51 |
| ff | 4.92 | 4.61 | 16.31 | 16.20 |
