# Ring: the current domain doubled for the noise budget

At 1 MHz the ring current's noise is the channel noise of its sources, most of them in weak inversion, where S_I = 2qI. Each source's relative noise is then 2q/I, so a fixed arrangement of sources meets S_I/I² = 4e-16 /Hz only above a certain current (design review Z3). On 2c52dc3 the model bench gave 4.81e-16 at tt, 3.66e-16 at ss and 6.51e-16 at ff, and 6.58e-16 at the ff-hot crossing, so the current had to grow by at least 1.65 times at ff.

## Design

We doubled everything that carries the ring current, at the same current density. Every device keeps its Vgs, Vdsat and Vds, so V(IRING), the headroom and the V2I's control range stay as they were. The ring's frequency at a given current density stays too, because its capacitors double with its current, and the V2I's gain in A/V doubles, so Kvco in Hz/V and the bands are unchanged. S_I/I² halves.

| Block | Doubled |
|---|---|
| Ring stage | pull-up and pull-down stacks (672 fins), Cfixed (20 fF), bank capacitors and their switches (four fins a unit) |
| Ring | IRING decoupling (700 fF) |
| V2I | floor stack (2400 and 1200 fins), feed stack, tail diode, tails, pair, output mirror, tails' bypass switch; Rtail and Rdegen halved, Ctail doubled |
| Ring reference | floor diode (48 fins), its sink (32 fins), the start-up pull-down and its detector, the floor's bypass switches; Rfloor halved (250 kOhm), Cfloor doubled (128 pF) |

The core of the ring reference, its switched capacitors and the summing diode are unchanged. Only the sink that mirrors the summing diode into the floor diode is twice as wide, so the floor mirror stays at 35 times.

The output buffer's coupling load on RINGOUT (0.34 fF), the matching dummies on R2 and R3, and the wire loads are not doubled, so they are now half their old share of each node. Every band runs 0.16 to 0.8% faster (band 0 most, band 63 least) and Kvco moves by at most 1.3%.

A factor of 2 was chosen over the least factor of 1.65 because not every contribution falls as 1/k. A filtered gate's resistor reaches the ring current as gm·v_n, so its share of S_I/I² stays unless its R·C² changes, and with Rfloor and Rtail halved and their capacitors doubled those shares halve too. With integer fin counts 2 also keeps every mirror ratio exact, and it leaves ff-hot about 17% under the budget.

### Floor filter

The floor devices' gate leakage crosses Rfloor once SETTLE falls, and the floor then relaxes by that drop through Rfloor·Cfloor (design review Z5). Twice the fins leak twice as much, so Rfloor was halved and Cfloor doubled. The drop, the 5 kHz pole and the 32 us time constant are then those of 2c52dc3. The floor diode, its sink, the pull-down and the bypass switches were doubled with the capacitor, because with the diode alone Cfloor at twice the size took floor_settle from 1.94 to 3.45 us at ss (settle bench, first trial of this change).

## Figures

Schematic, uncommitted change on 2c52dc3, each bench run by hand (`python3 bench/model.py --corner C`, `python3 bench/osc.py --corner C --workers 2`, `--settle`, `--reference`). The crossings ran the model bench on a copy whose limits file had the crossing's supply, temperature and passives in its corner, as `bench/crossings.py` sets them up.

| Figure | tt | ss | ff |
|---|---|---|---|
| floor_noise, S_I/I² at 1 MHz (/Hz) | 2.42e-16 | 1.84e-16 | 3.29e-16 |
| jitter_ps (worst N) | 1.16 | 1.08 | 1.23 |
| bw_mhz (worst N) | 11.04 | 12.71 | 11.52 |
| peaking_db | 0.94 | 0.67 | 1.34 |
| relock_us | 0.48 | 0.68 | 0.31 |
| overlap_min_pct | 23.98 | 16.27 | 31.74 |
| f_low_ghz to f_high_ghz | 3.40 to 10.47 | 3.41 to 10.30 | 3.58 to 10.73 |
| drift_margin_pct | 9.42 | 4.10 | 8.53 |
| headroom_mv | 123.65 | 73.27 | 124.07 |
| supply_ring_ua (band nearest 6.25 GHz) | 2812 | 3261 | 2618 |
| floor_settle_us | 1.48 | 1.94 | 0.99 |
| reference_ratio | 1.0079 | 1.0071 | 1.0075 |
| ref_held_low_ratio / high | 0.267 / 0.270 | 0.239 / 0.247 | 0.412 / 0.412 |

At the crossings floor_noise is 3.33e-16 at ff-hot, 2.72e-16 at ss-passives-low and 2.12e-16 at ff-passives-high, against 6.58e-16, 5.37e-16 and 4.23e-16 before. The ss-cold crossing was not run.

The supply of the bias, ring reference, V2I and ring at tt and band 25 went from 1464 to 2812 uA, which is 0.94 mW more at 0.7 V.

## The floor's step when SETTLE falls

The step is the ring current with SETTLE held high against the final current with SETTLE low, both from operating points of the settle deck with its node shunts at 1 TOhm, so that no shunt current crosses Rfloor.

| Corner | 2c52dc3 | This change | Rfloor·Cfloor |
|---|---|---|---|
| tt | 0.344% | 0.344% | 32 us |
| ss | 0.674% | 0.670% | 46 us |
| ff | 0.146% | 0.146% | 20 us |

The bench's own `floor_settled_at_fall_pct` reads 0.43, 0.75 and 0.23% (0.41, 0.74 and 0.21% on 2c52dc3). The difference is the deck's 10 GOhm shunt on PFLOOR, whose current now crosses half the resistance. A 150 us run of the settle deck after SETTLE's fall at ss fits a time constant of 52.5 us, a little slower than Rfloor·Cfloor alone because the tails' filter relaxes with it. The same run at tt and ff is not usable, because there the transient's 1 GOhm shunts move the floor by about as much as the leakage does (at tt the fitted step is 0.04% with 8 us, at ff -0.26% with 32 us).

What is left of the step between the two Kvco counts, as a share of the ring current, follows from the mean of the relaxation over each count. The counts are 4096 REF cycles (16.4 us) with 300 cycles before each, and the wait runs from SETTLE's fall to the first count's 300 cycles. To stay on the safe side, the step here is the bench's figure and the time constant is Rfloor·Cfloor scaled by ss's 52.5/46 (36 us at tt, 52.5 us at ss), with 32 us at ff.

| Wait | 0 | 20 us | 50 us | 100 us | 150 us | 200 us |
|---|---|---|---|---|---|---|
| tt | 0.128% | 0.074% | 0.033% | 0.008% | 0.002% | 0.001% |
| ss | 0.179% | 0.122% | 0.069% | 0.027% | 0.010% | 0.004% |
| ff | 0.073% | 0.039% | 0.016% | 0.003% | 0.001% | 0.000% |

Against a count step of 7 to 11%, 0.01% is about 0.1% on ICP, which needs a wait of about 150 us at ss.

## Operating points of the doubled ring

With the doubled ring the model bench failed twice before its noise runs. The oscillator deck stopped at tt (band 43 at -102 mV) and the kick deck at ff (band 51), both on "timestep too small" at the first time point. In the kicked start the third stage's pull-up stack is nearly off, and gmin stepping had left its middle node at -135 kV. A plain first iteration and more gmin steps each found the right point, but both are fragile. Both decks now carry a `.nodeset` near IRING on the three pull-up middle nodes, which found the same operating point as the plain iteration (4.66721 GHz on the failing tt run).

The same failure reached two more decks that were first run in CI's run of 0379363 and at the crossings. The loop bench's held run at tt (the whole loop on transistors, `bench/loop_transistor.sp`) found no operating point by any of its four retries, so the loop rows at tt gave no value and the run ended SIGNOFF FAIL. The whole-loop deck now carries the same nodeset on the three middle nodes, and the held run then converged at once. The settle deck's operating point with EN low failed at the ss-cold crossing in gmin and in source stepping (reference bench, REF held low). There a nodeset of EN and SETTLE at their sources' starting levels fixed it, and the reference and settle benches were run again at all four crossings on 43a9375.

With the wait of 32768 REF cycles (131 us) that the sequencer holds after SETTLE falls, about 0.016% of the ring current moves between the two counts at ss, about 0.2% of loop gain.
