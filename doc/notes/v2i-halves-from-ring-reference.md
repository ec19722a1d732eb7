# V2I: halves that follow the ring reference, with headroom

With the ring reference the floor followed the bank's capacitors, but the V2I's two halves still took their ceilings from the bias's beta multiplier and their gain from 343 Ohm degeneration, so their share of the ring current grew as 1/(rscale·cscale). The PMOS half's gm device (Npgm) had its gate on VCN and its source near VDD, so at the top control it sat in triode at 0.665 V and 125 C at every corner (-93.6, -134.3 and -53.5 mV at tt, ss and ff in CI's run of f0a5572), and the floor's output device was at -3.2 mV at ss. The beta multiplier's noise reached IRING through the unfiltered ceiling gates, and at ff the bias and V2I gave 76% of the jitter.

## Design

The V2I is now one NMOS differential pair with split tails and the degeneration resistor between the two sources, so no DC flows in it. VCP drives the output side, whose drain feeds a 1:1 PMOS mirror into IRING. VCN only steers the tails' current, and its drain goes to VDD. The tails take their current from the floor's own gate (PFLOOR) through a small PMOS stack and an NMOS diode, so the pair's current, its DC share of the ring current and its bound all follow the ring reference. The tails' gate is filtered (2 MOhm, 16 pF) with a SETTLE bypass, like the floor, because the diode's noise would otherwise reach IRING at five times its own current. Only the floor's lower device and the mirror's output device feed IRING, and neither has its gate on the loop filter.

The floor's stack has its upper device twice as wide as the lower (1200 and 600 fins), so the upper device takes little of the 0.25 V, and the ring reference's floor diode doubled to 24 fins to keep the floor at 35 times its current. The wider floor draws twice the gate leakage through Rfloor, which at ss and 125 C moved the floor by 1.4% once SETTLE fell, so Rfloor is now 500 kOhm with 64 pF, at the same 5 kHz pole.

The V2I's PMOS half had cancelled the reference's rise with the supply and part of its fall with temperature. Without it the ring current fell by 10% from -40 to 125 C at tt and by 7% from 0.665 to 0.735 V. The reference was rebalanced in operating points of the averaged view and the V2I (IRING held at 0.40 V, control at the common mode) so that the ring current's change over temperature and over supply at each corner matches the old circuit's, whose drift margins were known. The result is Cfall 87 fF, Ctrim 179 fF, Nvgs 10 fins and the trim diode 8 fins.

Without REF the old ring kept about a quarter of its current from the beta multiplier's halves. Now everything follows the reference, so its resistors must hold the current. Rfall is 15% of the falling capacitor's conductance (307 kOhm), and Rtrim is 5 MOhm, a DC path only, so the trim fades without REF instead of stealing what Rfall gives. With REF held the floor's current is small and its gate sits near 0.5 V, where the NMOS bypass alone charged Cfloor for microseconds, so a PMOS switch (with its own inverter off SETTLE) is placed beside it.

## Figures

Schematic, each bench run by hand on the circuits of 2c50c55 with the decks of 1d86823 (`python3 bench/osc.py --corner C`, `--settle`, and `python3 bench/model.py --corner C` with the lock-point gain of the revision after 29bc13a).

| Figure | tt | ss | ff |
|---|---|---|---|
| headroom_mv (floor, mirror out, gm, tail) | 123.7 | 73.3 | 124.1 |
| drift_margin_pct | 9.54 | 3.79 | 8.64 |
| overlap_min_pct | 24.1 | 16.4 | 31.4 |
| V2I gain into IRING at the common mode, mA/V | 0.79 | 0.73 | 0.97 |
| swing over ±0.25 V, share of the ring current | 44% | 35% | 54% |
| floor_noise (S_I/I² at 1 MHz) | 4.81e-16 | 3.66e-16 | 6.51e-16 |
| jitter_ps (worst N) | 1.54 | 1.44 | 1.63 |
| V2I and bias share of the jitter's variance | 41% | 33% | 44% |
| bw_mhz (worst N) | 11.05 | 12.56 | 11.41 |
| floor_settle_us | 1.67 | 1.96 | 1.27 |
| ref_held_low_ratio | 0.165 | 0.221 | 0.334 |

The old circuit's swing was 42%, 25% and 68% of the ring current, so the spread from ss to ff fell from 2.7 to 1.6 times. The gain still follows 1/R through the degeneration, while the tails bound it to the ring reference's current.

The ring's frequency per volt of a 10 mV, 10 MHz tone on its supply (`python3 bench/osc.py --corner C --supply BAND` at the band nearest 6.25 GHz, the oscillator deck with the bias, reference, V2I and ring on the toned supply) fell from 5.66, 4.67 and 9.50 GHz/V (revision 8715c22, bands 27, 30 and 22) to 2.10, 2.05 and 2.90 GHz/V (bands 25, 26 and 30). The PMOS half's source on VDD against its filter-held gate was the main path.

## floor_noise at tt and ff

`floor_noise` is judged at every corner now and is met only at ss. At 1 MHz the ring current's noise is channel noise of its sources, not flicker: per-device `.noise` at tt gives the floor stack 36%, the output mirror 33%, the output tail 15% and Rfloor 8%, each mostly the `_id` (thermal) part. A source in weak inversion has S_I = 2qI, so a ring current of 0.84 mA that passes through one such source already has S_I/I² = 2q/I = 3.8e-16 /Hz, and ours passes through the floor's mirror or through the tail and the mirror. Only a source in strong inversion, with a larger Vdsat, or a degenerated one goes below that, and at ss the floor has 73 mV of the 50 mV that the headroom row needs. Attempts, each with `.noise` at 1 MHz, IRING held at 0.39 V:

| Attempt | tt | ss | ff | Cost |
|---|---|---|---|---|
| Tails from the ring reference, unfiltered | 1.17e-15 | 5.68e-16 | 2.56e-15 | the diode's noise at five times its current |
| Tail gate filtered (1 MOhm, 16 pF) | 5.21e-16 | 3.03e-16 | 1.19e-15 | |
| Output mirror stacked (224 and 448 fins) | 4.55e-16 | 2.70e-16 | 9.95e-16 | mirror margin 28.6 mV at ss |
| Rfloor 500 kOhm with 64 pF (kept) | 4.67e-16 | 3.44e-16 | 6.69e-16 | |
| Output mirror at 112 fins | 4.76e-16 | | 6.50e-16 | mirror margin 47.4 mV at ss |

The model bench's figures are 4.81e-16, 3.66e-16 and 6.51e-16 at tt, ss and ff, against 8.4e-16, 3.5e-16 and 2.7e-15 before, and the jitter at ff fell from 2.79 to 1.63 ps.

## Crossings

`make crossings` on c20d56e (and d1389ea for the model bench at ff-passives-high, whose oscillator runs had stalled with a 1 TOhm node shunt) holds every row at the four crossings except two. floor_noise misses at ff-hot, ss-passives-low and ff-passives-high (6.59e-16, 5.37e-16 and 4.23e-16 /Hz), for the reason above. The REF-held rows miss at the two cold crossings (0.012 at ss-cold and 0.024 at ff-passives-high, 1.5 us after EN's rise). With REF held the ring reference's current is a sixth of its running value, and at -40 C it takes several microseconds to pull Cfloor, now 64 pF times cscale, down from VDD, so the ring's current has started but has not yet reached its held level. Both stay on the open items.

## Node shunts

The oscillator, headroom and V2I-noise decks carried `rshunt=1e9`, a 1 GOhm shunt on every node. On PFLOOR and on the tails' gate its current flows through the filters' resistors, and it moved the ring by 0.7% at ff, -40 C and passives 1.2. Without any shunt, and with 100 GOhm or 1 TOhm, operating points at -40 C stalled on the bias's nodes (ss cold drift runs in CI's run of aece6ad, and band 19 at ff with passives 1.2), and the V2I noise run at ff went to NaN with 1 TOhm. These decks now use 10 GOhm, which converged in all of those cases and moves the ring by 0.08% and the V2I's current by 0.09%. The settle deck keeps 1 GOhm in its transients, where SETTLE shorts both filters' resistors, and drops it in its final operating point. The loop deck keeps 1 GOhm too, because its retries rewrite its options as they stand, and the closed loop takes the shift up in its control.

## Settle deck edges

With the bypass's PMOS and its inverter in place, the REF-held run at ff stopped on a too-small time step at EN just after its rise, with 20 ps edges on EN and SETTLE. The edges are now 100 ps, which every run of the settle and reference benches passed at the corners and crossings.
