# Ring reference: headroom of the falling reference on a rail below VDD

The falling reference holds the Vgs of Nvgs on vres through the follower Nfollow, whose drain is the PMOS diode Nfpref, and Nffeed copies the diode's current into Nvgs. So the feed's Vds is the supply less vres and the follower's Vgs, and the follower's Vds is the supply less vres and the diode's Vsg. All three grow as the devices get colder, which is why the core ran short at the ss-cold crossing (0.665 V, -40 °C) long before anything else in the ring reference. Once the ring reference and the V2I move onto a rail about 20 mV below VDD, as design review Z4 requires, every one of those millivolts comes off both devices.

## The change

Both views (`dahtex_ringref` and `dahtex_ringref_mean`) carry the same change.

| Part | Before | Now | Why |
|---|---|---|---|
| Nvgs | 10 fins, rvt | 7 fins, lvt | vres is 44 to 53 mV lower, with nearly the same fall from -40 to 125 °C |
| Nfollow | 8 fins, slvt | 112 fins, slvt | weak inversion, so its Vgs is 75 mV lower at ss-cold and 108 mV lower at ss |
| Cfall, Rfall | 87 fF, 307 kΩ | 96 fF, 267 kΩ | bring the falling current back after the lower vres |
| Ctrim, Rtrim | 179 fF, 5 MΩ | 157 fF, 5.7 MΩ | a smaller trim, because the core itself now rises less with the supply |

We picked the lvt density by the ratio of vres at 125 °C to vres at -40 °C, because that ratio sets how the falling current drifts with temperature, and the trim and the ring were balanced against it. At tt and 0.7 V the ratio was 0.847 with 10 rvt fins, and lvt gave 0.877, 0.855, 0.838 and 0.789 with 4, 5, 6 and 10 fins. Widening the follower from 32 to 128 fins moves the ratio up by about 0.009, so 7 lvt fins came closest (0.842 with the follower at 96). Above about 96 fins the follower's width no longer helps Nfollow's own margin, which is set by vres and the diode. The follower's 112 fins were picked among its neighbours because the benches' starts and the model bench's ring noise at ff came out sound with it (see the notes on the settle deck's start and on the ff noise point).

The trim had to shrink as well. Before the change Nffeed sat in triode at 0.665 V and -40 °C, which held the cold current down and made the core's current rise with the supply. With the feed saturated and the old trim, the ring at ss moved 2.31% from -40 to 125 °C against 1.86% before (see the note on the cold feed). With 157 fF the ss current is back at its old value, the drift margin is 4.43% at ss and 10.32% at tt against 4.10% and 9.42%, and ff gives up some of its larger margin (7.79% against 8.53%).

## Headroom on the rail

Each figure is |Vds| less BSIM-CMG's vdssat in mV, from an operating point of the oscillator's headroom deck in a private copy whose ring reference and V2I sit on a source 20 mV below the deck's VDD, so 0.645 V at 0.665 V. The bias and the control's common mode stay on VDD, the V2I is at +0.25 V, and the ring reference is the averaged view. IRING is held at the supply bench's level for that point (0.360, 0.409, 0.326 and 0.424 V at tt, ss, ff and ss-cold, and 0.388 to 0.389 and 0.367 to 0.368 V from that bench's chain deck at ss-passives-low and ff-passives-high). tt, ss and ff are at 0.665 V and 125 °C with their own models and passives, so the ff column is also the ff-hot crossing. Each crossing is at its own supply and temperature. Runs are schematic with 0.15 fF wires, uncommitted on 6b946f6, before the change and with the follower at 104 fins, one step below the final 112, which moves these margins by a few tenths of a millivolt.

| Device, before / after | tt | ss | ff, ff-hot | ss-cold | ss-passives-low | ff-passives-high |
|---|---|---|---|---|---|---|
| Nffeed | 94.1 / 245.1 | 30.2 / 182.9 | 144.6 / 293.0 | -30.0 / 91.5 | 60.4 / 210.1 | 105.9 / 224.6 |
| Nfollow | 154.3 / 214.3 | 104.9 / 167.2 | 192.4 / 249.1 | -8.4 / 59.7 | 131.9 / 191.3 | 108.0 / 173.7 |
| Nvgs | 334.6 / 181.6 | 382.2 / 226.3 | 294.6 / 144.5 | 524.6 / 397.4 | 360.8 / 208.5 | 473.6 / 352.0 |
| Npfallb | 241.4 / 244.2 | 197.5 / 198.9 | 272.0 / 275.0 | 211.8 / 211.9 | 219.2 / 220.8 | 329.2 / 330.6 |
| Nsinka | 268.7 / 271.2 | 226.1 / 226.4 | 296.5 / 299.6 | 195.2 / 194.4 | 250.4 / 251.3 | 310.8 / 311.8 |
| Nsteal | 152.3 / 152.8 | 178.7 / 181.2 | 133.5 / 132.9 | 253.3 / 256.3 | 170.8 / 172.4 | 218.6 / 220.1 |
| V2I Nfloor2 | 124.4 / 125.4 | 53.3 / 53.5 | 173.2 / 174.3 | 100.7 / 100.3 | 84.3 / 85.2 | 249.0 / 250.2 |
| V2I Nmirout | 132.2 / 132.9 | 67.0 / 67.1 | 179.1 / 179.9 | 113.9 / 113.7 | 90.0 / 90.8 | 256.7 / 257.8 |
| V2I Ngmp | 104.1 / 104.6 | 102.2 / 102.3 | 104.7 / 105.3 | 103.0 / 102.8 | 104.2 / 104.3 | 137.3 / 137.4 |
| V2I Ntailp | 133.8 / 135.4 | 99.9 / 100.1 | 156.0 / 158.3 | 94.0 / 93.4 | 109.4 / 110.0 | 173.0 / 173.8 |
| V2I Nfeed2 | 282.1 / 284.6 | 230.5 / 230.9 | 317.2 / 320.2 | 255.1 / 254.2 | 254.8 / 255.7 | 379.9 / 380.8 |
| V2I Ngmn | 463.0 / 461.2 | 488.2 / 488.1 | 432.0 / 428.4 | 557.6 / 557.8 | 462.6 / 461.9 | 589.9 / 589.2 |
| Ring current at the held IRING, µA | 2058 / 2011 | 2252 / 2246 | 1971 / 1905 | 2250 / 2271 | 1935 / 1921 | 2235 / 2205 |

Every device that must be saturated now keeps at least 50 mV at every point. The least are the V2I's Nfloor2 at ss (53.5 mV) and Nfollow at ss-cold (59.7 mV). On VDD itself (the same deck with no drop, before the change) Nffeed read 48.0 mV at ss and -12.7 mV at ss-cold and Nfollow 7.8 mV at ss-cold, the figures of the supply bench's table.

## What else moved

The current's drift was compared in operating points of the same deck on VDD, with the control at the middle, IRING held at 0.39 V and each corner's models and passives, at the corner's own supply from -40 to 125 °C and at the corner's own temperature from 0.665 to 0.735 V, the conditions of the oscillator bench's drift runs. These are the source's current at a fixed IRING, not the ring's frequency, so the oscillator bench's drift margin below is the figure that counts.

| Ring current | tt | ss | ff |
|---|---|---|---|
| At the corner's own supply and temperature, µA, before / after | 1682.6 / 1656.4 | 1979.5 / 1979.4 | 1529.5 / 1501.6 |
| 125 °C against -40 °C, before / after | -1.84 / -1.94% | -1.12 / -1.42% | +0.95 / +0.80% |
| 0.735 V against 0.665 V, before / after | -0.80 / +0.41% | -1.70 / -0.76% | +3.19 / +4.51% |

The benches below ran with `signoff sim signoff/dahtex.toml BENCH --corner C` in private copies of 6b946f6 (schematic), before the change and with the follower at 104 fins. The last rows are the final 112 fins. The crossings ran in copies whose limits file carried the crossing in its corner's entry.

| Row, corner | Before | After |
|---|---|---|
| reference_ratio, tt | 1.008 | 1.007 |
| reference_held_low, tt | 0.2672 | 0.2339 |
| reference_held_high, tt | 0.2699 | 0.2377 |
| floor_settle, ss | 1.932 µs | 1.995 µs |
| floor_settled_at_fall_pct, ss | 0.7453 | 0.7634 |
| floor_noise, tt (model bench) | 2.417e-16 /Hz | 2.46e-16 /Hz |
| jitter, tt (model bench) | 1.145 ps | 1.152 ps |
| drift_margin, tt | 9.422% | 10.32% |
| drift_margin, ss | 4.102% | 4.43% |
| drift_margin, ff | 8.528% | 7.793% |
| ring_headroom, tt | 123.7 mV | 124 mV |
| ring_headroom, ss | 73.27 mV | 73.28 mV |
| ring_headroom, ff | 124.1 mV | 124.6 mV |
| reference_ratio, ss-cold | 1.012 | 1.006 |
| reference_held_low, ss-cold | 0.1421 | 0.1148 |
| reference_held_high, ss-cold | 0.145 | 0.1188 |
| floor_settle, ss-cold | 1.879 µs | 1.922 µs |
| reference_ratio, ff-passives-high | 1.008 | 1.007 |
| reference_held_low, ff-passives-high | 0.2193 | 0.1928 |
| floor_settle, ff-passives-high | 1.782 µs | 1.818 µs |
| floor_noise, ss (model bench) | not run | 1.837e-16 /Hz |
| floor_noise, ff (model bench) | 3.291e-16 /Hz | 3.358e-16 /Hz |
| jitter, ff (model bench) | 1.267 ps | 9.074 ps, missed |
| jitter, ff, 112 fins (model bench) | 1.267 ps | 1.273 ps |
| floor_noise, ff, 112 fins (model bench) | 3.291e-16 /Hz | 3.356e-16 /Hz |
| jitter, tt, 112 fins (model bench) | 1.145 ps | 1.152 ps |
| floor_noise, tt, 112 fins (model bench) | 2.417e-16 /Hz | 2.458e-16 /Hz |
| jitter, ss, 112 fins (model bench) | 1.093 ps (datasheet) | 1.093 ps |
| floor_noise, ss, 112 fins (model bench) | 1.836e-16 /Hz (datasheet) | 1.835e-16 /Hz |

With REF held the core runs on Rfall alone, at a quarter of its current or less, where the lvt device's Vgs falls further than the rvt one's did. The REF-held ratios therefore fell, most at ss-cold, where they are now 0.115 and 0.119 against the row's 0.1 (0.142 and 0.145 before).

With 104 fins the jitter row failed at ff. At N = 25 (band 29) one of the ring's `.noise` points gave a white noise 17,000 times that of its neighbours (1.29e-17 against 7.5e-22 A²/Hz), so the ring's figure of merit there read 144 dB against 165 dB at N = 20 and 28, where the jitter is 1.27 and 1.21 ps. The change moved the ring's current at ff by 1.9%, which cannot account for a factor of 17,000 at a single point, so this looks like a fault of the model bench's ring noise at one bias point of the cycle, like the one in the note on the cold crossings' operating points. It was not mended here. With 112 fins the point is sound and the jitter at ff is 1.27 ps, but the next small change can land on such a point again (see the note on the ff noise point).

## The row's devices

The ring_headroom row now takes the least margin of every device of the ring reference and the V2I that must be saturated, and the oscillator bench also prints the least of each block (`headroom_ringref_mv`, `headroom_v2i_mv`). Each device of the two blocks is listed in bench/osc.py as judged or excluded with its reason, and a device in neither list stops the bench.

| Judged | Excluded, and why |
|---|---|
| Ring reference: Nvgs, Nfollow, Nffeed, Npfallb, Nsinka, Nsteal | Diodes, whose own current sets their Vds: Nfpref, Nsuma, Ntrim, Npsumb, and the V2I's Ntaildio and Nmirdio |
| V2I: Nfloor2, Nfeed2, Ngmp, Ngmn, Ntailp, Nmirout | Lower halves of stacks, in triode by design: Npfalla, Nsumb, Nsinkb, Npsuma, and the V2I's Nfloor1 and Nfeed1 |
| | The V2I's Ntailn, in triode at the top control by design |
| | Switches and gates: the enable and SETTLE inverters, the clock phases, the switched capacitors' switches, Ntrimen, Nsettle, Nsettlep, Nfoff, Nfoffn, and the V2I's Ntailset |
| | Start-up devices, off or fading out once the core runs: the kick stack Nfkicka to Nfkickd and the start-up pull-down (Ndet, Nshortref, Nshortdio, Nshortmir, Nshortoff, Npulldio, Npulloff, Npullbleed, Npullm, Npull, Npullk) |

The row still runs on VDD at 0.665 V and 125 °C (or at a crossing's own supply and temperature) until the regulator is in the headroom deck.

## Not done here

The rail here is an ideal source 20 mV below VDD, so the regulator's own output impedance and noise are not in these figures. With the final 112-fin follower only the model bench ran (rows above) and the starts by hand, so the oscillator, settle and reference benches and the rail's operating points are the 104-fin figures. We did not run the oscillator and model benches at the crossings, the settle and reference benches at ss-passives-low and ff-hot (they ran there with a 96-fin follower, and both starts converged by hand with 104 fins), the doubled wire loads beyond those starts, the loop bench, `make supply` and any mismatch seeds. The smaller trim changes the ring reference's supply trim below the floor filter's 5 kHz, which the supply bench's split does not see above 100 kHz.
