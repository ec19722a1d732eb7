# Ring reference: the settle deck's disabled start failed at ss-cold with a 128-fin follower

With Nvgs as 7 lvt fins and the follower Nfollow at 128 slvt fins, the settle bench stopped at the ss-cold crossing (ss models, 0.665 V, -40 °C, passives 1.2) before its transient began. Gmin stepping and source stepping both failed on the operating point with EN low, and ngspice gave "Transient op failed, timestep too small" with trouble on node en. The same bench passed at ff-passives-high, and the REF-held runs of the reference bench passed at both cold crossings, as they repeat once without `noopiter`. These are `signoff sim` runs in a private copy of 6b946f6 whose limits file carried the crossing in the ss entry (schematic).

The circuit is not at fault. The disabled state holds fpref at VDD and sense at VSS, and the final operating point with EN high converged at the same crossing. The start from gmin stepping is fragile at -40 °C, as the note on the cold crossings' operating points found before, and the result flips with small changes. The settle deck run by hand at ss-cold for 20 ns, with the averaged view, Cfall at 102.5 fF and the trim as before, gave the following.

| Nfollow fins | 8 | 32 | 48 | 64 | 96 | 112 | 128 | 160 | 192 | 256 |
|---|---|---|---|---|---|---|---|---|---|---|
| Operating point with EN low | failed | ran | ran | failed | ran | ran | failed | ran | ran | ran |

With 128 fins the deck also ran once `noopiter` was taken out, and with Nvgs back at rvt, and with Nfoffn at 8 fins.

The model bench met the same fragility on the other start. Its ripple run takes the settle deck's final operating point (EN high) without the retry that the settle and reference benches have, and with the follower at 96 fins that point failed at tt (`signoff sim signoff/dahtex.toml model --corner tt` in a private copy of 6b946f6) while every neighbour converged. We ran both starts by hand with the averaged view and the final capacitors (Cfall 96 fF, Ctrim 157 fF) at tt, ss, ff and the four crossings (the settle deck's operating point with EN low, over 20 ns, and its final operating point).

| Nfollow fins | 88 | 96 | 104 | 112 | 120 |
|---|---|---|---|---|---|
| Starts that failed, of 14 | none | final point at tt | none | none | none |

## Fix

The follower is 112 fins, which passed all 14 starts. 104 fins passed them too, and also started at tt, ss and ff with doubled wire loads (0.3 fF), but its model bench at ff met the noise fault in the note on the ff noise point. The starts stay fragile, so the next change to the core can trip them again. A retry without `noopiter` in the model bench's ripple start and in the settle run, as the REF-held runs and the reference bench's final point already have, would take the benches' results off such luck.
