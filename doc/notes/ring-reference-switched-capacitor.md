# Ring reference: a floor current that follows the bank's capacitors

The ring's floor current used to come from the bias's resistors (the Vgs/R share and the trim as 1/R, the beta multiplier's share as 1/R²), while the ring's period follows the bank's capacitors. At the two passive crossings the served codes moved to the bank's ends, and the drift margin missed there (-10.4% at ss with passives 0.8, -0.17% at ff with passives 1.2, see the notes on those crossings). The floor now comes from its own block, the ring reference, whose current is a voltage times the conductance C f_REF of a switched capacitor of the bank's own kind, clocked by REF. I/C then no longer depends on the passives, and the served codes stay mid-bank.

## Design

| Part | What it does |
|---|---|
| Clock phases | REF through an inverter and two cross-coupled NORs with buffers gives two non-overlapping phases, PHI1 and PHI2 (and PHI1B for the PMOS switch). |
| Falling reference | The Vgs of Nvgs (rvt, 12 fins) is held on vres by the follower Nfollow. Cfall (145.5 fF times cscale, 27.5 kOhm at 250 MHz) is charged from vres in PHI1 and dumped to VSS in PHI2. A 2 pF hold cap keeps vres steady, and the feed mirror's gate is filtered so the loop does not relax (see the note on the reference's loop). |
| Supply trim | Ctrim (266 fF times cscale) is charged from VDD in PHI1 and dumped into the trim diode in PHI2, so (VDD - Vgs) C f leaves the summing diode and cancels the V2I's rise with the supply. |
| Floor diode and filter | The sum is mirrored into the 12-fin floor diode and filtered to PFLOOR (1 MOhm, 32 pF), with the SETTLE bypass, as in the old bias. The V2I's floor mirror is 420 fins (35 times). |
| Without REF | Rfall (825 kOhm) beside Cfall and Rtrim (52 kOhm) beside Ctrim keep the loop and the trim running when REF stops. The ring then runs on the V2I's halves and a small floor, about a quarter of its current. |

The bias keeps the pump reference and the beta multiplier, whose PCEIL and NCEIL set the V2I's ceilings and the reference's start-up kick. The rising (beta multiplier) share of the old floor was dropped: with the floor following C, the balance of the falling share against the trim (Nvgs's density, Ctrim and Rtrim) left a rising core at under 1% of the floor. In operating points of the bias, averaged reference and V2I with IRING held at 0.39 V, the ring current at tt with rscale and cscale both 0.8 or both 1.2 is 0.976 and 1.012 times cscale times the nominal, and with one at 0.8 and the other at 1.2 within 1% of cscale times the nominal.

The decks that cannot switch (operating points, `.noise`, and transients from an operating point far shorter than the reference's settling) use the averaged view `dahtex_ringref_mean` (its own file and cell, because signoff's netlist of a cell carries only that cell's subcircuit), in which each switched capacitor is a resistor of 1/(C f_REF). Its 4kT/R equals the capacitor's folded kT/C noise at low offsets, and `refnoise=0` makes those resistors noiseless, so `v2i_noise` leaves them out and `reference_noise` takes their share alone. The top level takes the averaged view when a deck sets `refmean=1`, as the transistor loop deck does.

With the floor no longer following R, the bank was shrunk (unit 1.875 fF from 4.375, fixed load 10 fF from 17.5), the band switches follow the bits' weights at two fins a unit, and the dummies on R2 and R3 are 0.34 fF, the load of the output buffer's input on RINGOUT in an AC run (tt, with the prescaler on PRE_IN).

## Figures

Schematic, oscillator bench (`python3 bench/osc.py --corner C --workers 1`) on revision ebf20ca. The crossings ran on revision 0e41757, whose floor mirror and floor diode had twice the fins (840 and 24, see Headroom), in copies whose limits file carries the crossing in its corner's entry (`python3 bench/osc.py --corner C --workers 3` there). They were not run again with the narrower floor.

| Figure | tt | ss | ff | ss, passives 0.8 (0e41757) | ff, passives 1.2 (0e41757) |
|---|---|---|---|---|---|
| overlap_min_pct | 22.67 | 10.58 | 41.42 | 24.80 | 15.58 |
| f_low_ghz | 3.571 | 3.841 | 2.994 | 3.498 | 3.814 |
| f_high_ghz | 10.68 | 10.60 | 10.11 | 9.621 | 11.40 |
| drift_margin_pct (band) | 9.68 (44) | 2.58 (24) | 9.31 (40) | 10.41 (14) | 4.10 (48) |
| Tuning left, temperature, supply at that band | 12.47, 1.76, 1.04% | 5.86, 2.30, 0.99% | 19.47, 8.71, 1.45% | 12.83, 1.36, 1.06% | 6.88, 2.59, 0.19% |
| band_nearest_6g25 | 27 | 30 | 22 | 23 | 32 |
| supply_ring_ua (that band) | 1162 | 1378 | 991 | 1020 | 1358 |
| headroom_mv (worst device) | -93.6 (Npgm) | -134.3 (Npgm) | -53.6 (Npgm) | -93.5 (Npgm) | -82.9 (Npgm) |
| Floor, Nmirout margins | 81.9, 94.7 mV | -3.2, 50.7 mV | 152.3, 135.4 mV | 110.7, 73.0 mV | 126.1, 126.7 mV |
| CPU minutes | 8.5 | 6.1 | 9.8 | 13.9 | 12.2 |

Before the change the same crossings gave -10.37% (band 20) and -0.17% (band 14) of drift margin, with the ring drawing 1845 and 1156 uA. The ss corner now draws more than before at the band nearest 6.25 GHz (1378 uA, against 1271 uA on revision 67c749a), because its cscale of 1.2 now raises the current where its rscale lowered it. The ff corner's bands now overlap by 41%, because there the V2I's halves, whose ceilings follow the bias's resistors, are large against a floor that follows cscale of 0.8.

The settle bench (bias, ring reference and V2I, IRING held at 0.39 V):

| Figure | tt | ss | ff |
|---|---|---|---|
| floor_settle_us (averaged view) | 1.51 | 1.69 | 1.37 |
| Left at SETTLE's fall | 0.56% | 0.07% | 0.81% |
| Ring current, averaged view (uA) | 876.4 | 1103.4 | 680.0 |
| ref_ratio (switched over averaged) | 1.0007 | 1.0016 | 1.0268 |
| ref_held_low_ratio, ref_held_high_ratio | 0.276, 0.277 | 0.226, 0.230 | 0.440, 0.441 |
| CPU minutes | 2.34 | 2.26 | 2.22 |

These ran on revision e7f72fa (`python3 bench/osc.py --settle --corner C`). The switched view starts from the averaged view's operating point with SETTLE high and is averaged over 100 to 200 ns. Over 200 to 300 ns of a longer run at tt (an earlier revision with the same reference) the ratio was 0.9956 where 100 to 200 ns gave 1.0007, so the figure still carries part of its start. With REF held, the ring runs at a quarter to a half of its current 1.5 us after EN's rise.

## Headroom

`headroom_mv` is the least of |Vds| less BSIM-CMG's `vdssat` over the floor's and the V2I's output devices (Nfloor2, Npgm, Nmirout, Nngm), from an operating point at 0.665 V and 125 C with the corner's models and passives, the V2I at +0.25 V and IRING held at the highest mean level of the serving bands at +0.25 V in the bench's own runs. The stacks' upper devices and the ceilings are in triode by design and are not judged. `vdssat` was checked on one nmos_lvt of 4 fins at Vgs 0.45 V (tt): 0.186 V, where a DC sweep of Vds puts the current at 92% of its 0.3 V value at 0.186 V.

Twice the fins on the NMOS half's output mirror (56) raised its margin by about 50 mV. Twice the fins on the floor mirror and its diode (840 and 24) raised the floor's by about 40 mV (38 mV at ss on 82eda0d, against -3 mV now), but the floor's higher gm/I then turned the settle testbench's 1 GOhm node shunt, 0.65 mV across Rfloor once SETTLE falls, into 1.04% of the ring current at ff, so the settle run ended outside the 1% band of its final current. The floor is back at 420 and 12 fins. Npgm, the PMOS half's gm device, stays short at all corners. With its gate at VCN's low end and a square law, its margin is about VCN + |Vt| - V(IRING) whatever its width, so only a higher threshold or a lower IRING helps. In operating points at ss, 0.665 V and 125 C with IRING at 0.40 V, pmos_rvt (84 fins) gave -32 mV and pmos_sram (84 fins) -5 mV against -116 mV for the slvt, but pmos_sram raised the ring current's rise from -40 to 125 C at ff from 4.5% to 9.2% and was not kept. Meeting 50 mV at ss needs IRING near 0.345 V at +0.25 V there, against 0.420 V now, so a ring current about half as dense in the ring's devices.

A fourth attempt widened the ring's stage devices from 336 to 504 fins (oscillator bench at ss in a copy of revision bc1114a, `python3 bench/osc.py --corner ss --workers 2`, 7.0 CPU minutes). IRING at the headroom point fell from 0.420 to 0.368 V and the floor's margin rose to 47 mV, but Npgm's only to -86 mV, about one millivolt for each millivolt of IRING, so 50 mV would need IRING near 0.23 V. The other figures held at ss (drift margin 3.85%, overlap 12.5%, 3.91 to 9.25 GHz, 1409 uA at the band nearest 6.25 GHz), and the change was not kept. The PMOS half's gm device needs a higher control level or a different form (for example the PMOS half folded through an NMOS mirror like the NMOS half), which was not tried.

## Attempts at the passive crossings

Each attempt ran in its own copy of the tree, with the corner's entry in the limits file set to the crossing. All results are schematic.

| Attempt | Change | Run | drift_margin_pct (band) | Tuning left, temperature, supply at that band | overlap_min_pct | f_low_ghz | f_high_ghz | supply_ring_ua |
|---|---|---|---|---|---|---|---|---|
| none | the bias's resistor floor (revision 67c749a) | ss, passives 0.8 | -10.37 (20) | 3.0, 8.7, 4.7% | 5.37 | 3.38 | 11.38 | 1845 |
| none | the bias's resistor floor (revision 67c749a) | ff, passives 1.2 | -0.17 (14) | 7.8, 7.3, 0.7% | 17.48 | 1.67 | 9.20 | 1156 |
| 1 | ring reference of switched capacitors, bank shrunk, floor and output mirrors at twice the fins (0e41757) | ss, passives 0.8 | 10.41 (14) | 12.83, 1.36, 1.06% | 24.80 | 3.498 | 9.621 | 1020 |
| 1 | same | ff, passives 1.2 | 4.10 (48) | 6.88, 2.59, 0.19% | 15.58 | 3.814 | 11.40 | 1358 |

## Not done

The model bench, the loop bench and the logic bench were not run on these circuits. The oscillator tables in `model/params` now come from them, and their Kvco over frequency differs from the old tables (the ff corner's overlap is 40% against 15% before), so the calibration table, the loop's gain and the noise need those benches again. The switched view's noise, its ripple at f_REF (`reference_ripple`) and `reference_noise` have tests on known inputs but were not run for figures here.
