# Supply paths without a regulator

A tone on VDD reaches CLKOUT by five paths: the ring's current domain (bias, ring reference, V2I and the ring's wells), the pump's common mode and differential, the divider, and the output buffer. We measure each one on its own, with the other blocks on clean supplies and every block loaded by its real next stage, and convert it to ps peak at the output for a 10 mV tone through the model's closed loop at the calibrated lock point. The figures below are for the circuits of 2c52dc3 (schematic, 0.15 fF on every local net), run from a private copy of that revision with the uncommitted decks and script described here. `make supply CORNER=tt` (or ss, ff) repeats the whole measurement on the circuits in the tree and writes build/supply-CORNER.txt. It costs 1.0 to 1.2 CPU minutes a corner with two ngspice runs at once.

## How each path is measured

A ring oscillator has no small-signal operating point, so the ring's frequency path is split at IRING.

| Step | Deck | What it gives |
|---|---|---|
| Bias, averaged ring reference, V2I and ring together at the lock band and control, 1.2 ns | bench/supply_chain.sp | lock current and IRING's mean level |
| `.ac` from 100 kHz to 1 GHz with IRING held at that level, one input toned at a time: the bias's, the ring reference's and the V2I's supply, the control's common mode, and IRING itself | bench/supply_ac.sp | current into the ring per volt of each input, and the sources' output admittance |
| The ring fed by an ideal source at the lock current, 1.2 ns each at ±1% current and at ±10 mV on the ring's own VDD (its PMOS wells) | bench/supply_fed.sp | dF/dI, the ring's conductance at IRING, dF/dVDD at fixed current |
| The same fed ring with the buffer and the divider (prescaler, counters, DIV driver into the phase detector and the logic's clock load) at ±20 mV, 10 ns each | bench/supply_fed.sp | delay per volt from RINGOUT to CLKOUT and to PRE_IN, and from PRE_IN to DIV |
| Bias, phase detector and pump driven by clean REF and DIV (DIV 2 ps late) at the calibrated code, filter common mode moved by 50 mV, pump supply moved by 20 mV, two reference cycles each | bench/supply_cmfb.sp | common-mode and differential charge a cycle per volt of the pump's supply, and the CMFB's restoring charge per volt of common mode |

The held IRING reads every current that the sources deliver. With the node free, that current divides between the ring's own conductance (6.9 to 10.1 mS), the sources' output admittance and the 350 fF decoupling capacitor, and bench/supply.py applies that division. The ring's frequency per volt is then dF/dI times the ring's share of the current, plus dF/dVDD at fixed current.

The pump's common mode is the pump's supply charge into one side's filter impedance against the CMFB's restoring charge, and it reaches the ring through the V2I's common-mode transfer from the `.ac` run. The differential charge goes into both sides and reaches the ring through Kvco. Both are frequency deviations inside the loop.

A frequency deviation inside the loop is shaped by the error transfer 1/(1+G). A delay in the feedback path (the divider, and the buffer's PRE_IN tap) is copied to the output by G/(1+G) with the opposite sign. The buffer's delay to CLKOUT passes as is, so the buffer's line is the CLKOUT delay less G/(1+G) times the PRE_IN delay. Paths add as complex values at each tone frequency. The loop is model/loop.py's, with the band and pump code that the model's search and calibration pick at N = 25 (band 25 and code 9 at tt, band 25 and code 12 at ss, band 29 and code 7 at ff), and the tone frequencies run from 100 kHz to 100 MHz in ten steps a decade.

## The ring's domain

The sum of the parts at 10 MHz agrees with the oscillator bench's transient tone (`python3 bench/osc.py --corner C --supply BAND` on 2c52dc3: 2.10 / 2.05 / 2.90 GHz/V) within 1.2% at every corner, so the split stands in for the oscillator. bench/supply.py prints the ratio as ghz_per_v_domain_10mhz_against_osc against those 2c52dc3 figures, which must be replaced once the oscillator bench's tone is run on new circuits.

| GHz/V, 10 MHz | tt | ss | ff |
|---|---|---|---|
| Bias supply alone | 0.002 | 0.001 | 0.004 |
| Ring reference supply alone | 54.8 | 36.3 | 75.4 |
| V2I supply alone | 56.8 | 38.3 | 78.3 |
| Ring's wells alone, at fixed current | below 0.00001 | below 0.00001 | below 0.00001 |
| All of them together | 2.09 | 2.03 | 2.90 |
| Oscillator bench, the same supplies toned | 2.10 | 2.05 | 2.90 |
| Together at 1 MHz and 100 MHz | 2.09, 2.09 | 2.03, 2.02 | 2.90, 2.90 |

The ring reference alone and the V2I alone each move the ring 18 to 27 times more than both together, in opposite directions. The floor's gate sits on Cfloor, whose plate is on the ring reference's supply, while the floor's source is on the V2I's, so toning one of them alone puts the whole tone on the floor's source-gate voltage. This is design review Z4 measured: the split by block says nothing about the regulator except that the ring reference and the V2I must share one rail.

With both on one supply the gates follow VDD, and what remains is the output conductance of the sources at IRING. The domain's current per volt of VDD equals the sources' output admittance seen from IRING within 1.8 / 2.7 / 1.1% at tt / ss / ff (0.440 against 0.432 mS at tt at 1 MHz). The transfer is flat from 1 to 100 MHz. Its quadrature part at 100 MHz is a capacitance from VDD into IRING of 13.5 / 12.8 / 14.4 fF, against the 170 fF that 2 ps would allow, about 0.1 ps at the output. The ring's wells on VDD change nothing at fixed current within the runs' resolution, and since the oscillator bench tones them too and agrees with the sum, their coupling at 10 MHz is within about 1% of the total. The ring reference's supply trim acts only below the floor filter's 5 kHz and does not show above 100 kHz.

## The split against the architecture's table

Every figure is ps peak at the output for a 10 mV tone, from `python3 bench/supply.py --corner C` (model's closed loop, schematic blocks). Worst is over 100 kHz to 100 MHz.

| Path | tt, 10 MHz | tt, worst | ss, worst | ff, worst | Budget |
|---|---|---|---|---|---|
| Ring current through the sources' output conductance, with the trim | 50.7 | 68.0 at 3.2 MHz | 62.5 at 3.2 MHz | 97.8 at 4.0 MHz | 1.0 |
| Capacitance from VDD into IRING (13 to 14 fF) | about 0.1 | about 0.1 | about 0.1 | about 0.1 | 0.4 |
| Divider (prescaler, counters, DIV driver) | 0.45 | 0.64 at 2.5 MHz | 0.90 at 2.0 MHz | 0.50 at 3.2 MHz | 0.4 with the pump |
| Pump, common mode through the V2I | 0.11 | 0.17 at 2.5 MHz | 0.35 at 2.0 MHz | 0.12 at 3.2 MHz | in the line above |
| Pump, differential | 0.17 | 0.24 at 2.5 MHz | 0.05 at 2.0 MHz | 0.07 at 3.2 MHz | in the line above |
| Output buffer | 0.73 | 0.86 at 40 MHz | 1.17 at 32 MHz | 0.59 at 40 MHz | 0.2 |
| Sum, coherent | 50.9 | 68.3 at 3.2 MHz | 62.8 at 3.2 MHz | 97.7 at 4.0 MHz | 2.0 |

The ring's domain line is the whole domain at once, and the capacitance line is its quadrature part, so the two are not added. The architecture's measured lines (whole loop on transistors at tt, 400 ns from lock, 10 MHz) compare as follows.

| tt, 10 mV | Whole loop | This bench |
|---|---|---|
| Ring's domain, 10 MHz | 44.9 (44.6 with everything toned) | 50.7 |
| Whole VDD, 30 MHz and 100 MHz | 18.9, 5.8 | 20.9, 5.7 |
| ff, whole VDD, 10 MHz | 65.0 | 72.0 |
| Divider, 10 MHz | 0.51 | 0.45 |
| Buffer, 10 MHz | 0.54 | 0.73 |

The ring's domain comes out 10 to 13% high at 10 MHz, which is the model loop's error transfer against the transistor loop near its bandwidth. The buffer comes out 35% high. Its delays are quasi-static, and its first stage is AC-coupled with a 1 MΩ self-bias of about 3 ns, so its trip point follows VDD only below about 50 MHz. The divider's and buffer's delay per volt is -58 / -84 / -43 ps/V (PRE_IN to DIV) and -81 / -111 / -56 ps/V (RINGOUT to CLKOUT) against -30 / -34 / -24 ps/V (RINGOUT to PRE_IN) at tt / ss / ff.

The pump's differential line rests on a charge difference of about 0.02 fC a cycle between two two-cycle runs and changes sign between corners, so it is the least certain figure here. The CMFB's restoring charge is 9.5 to 10 fC a cycle per volt, a time constant of 2600 to 3900 cycles against the 1800 to 3400 in the pump's CMFB note. Above about 10 to 15 kHz the common mode no longer follows VDD/2, and the pump's supply charge (3.9 to 4.5 fC a cycle per volt) drives it instead.

## What the split means

The paths outside the ring's domain already add up to 1.3 to 2.5 ps worst (divider, buffer and pump, taken at their own worst frequencies), against the 0.6 ps that the table gives them, so a regulator on the ring's domain cannot meet 2 ps alone. The divider and the buffer need design review Z7's retiming and quiet supply first. The buffer's worst lies near 30 to 40 MHz, where the loop no longer cancels its PRE_IN tap.

For the ring's domain to fit its 1.0 ps line plus the capacitance's 0.4, its worst must fall from 68 / 62 / 98 ps to 1.4 ps: 33.7 / 33.0 / 36.9 dB at 3 to 4 MHz, the error transfer's peak, and 31.2 / 30.8 / 34.2 dB at 10 MHz. The requirement sits at the loop's peaking, below the 10 MHz where the architecture's rejection row is written.

## Headroom of the ring's supply path

Each margin is |Vds| less BSIM-CMG's vdssat, in mV, from an operating point at the top control (+0.25 V) with IRING held at the level that the ring itself reaches there, at the same supply and temperature: band 25 (29 at ff), IRING 0.360 / 0.409 / 0.326 V at tt / ss / ff at 0.665 V and 125 °C, and 0.424 V for ss-cold at its own 0.665 V and -40 °C (`python3 bench/supply.py --corner ss --headroom-at 0.665 -40`). The oscillator bench takes IRING from the highest serving band at its own supply and temperature, so its tt figures differ (127.5 mV for the floor against 144.4 here).

| Device | Role | tt | ss | ff | ss-cold | Current at ss, µA |
|---|---|---|---|---|---|---|
| V2I Nfloor2 | floor stack, upper (judged by ring_headroom) | 144.4 | 73.7 | 193.2 | 120.8 | 714 |
| V2I Nmirout | output mirror, output (judged) | 151.9 | 87.1 | 198.9 | 134.0 | 417 |
| V2I Ngmp | input device (judged) | 123.7 | 121.8 | 124.1 | 122.5 | 399 |
| V2I Ntailp | VCP side's tail (judged) | 134.9 | 101.2 | 156.8 | 94.3 | 276 |
| V2I Ngmn | VCN side, drain on VDD | 482.2 | 507.6 | 451.5 | 577.5 | 70 |
| V2I Nfeed2 | feed stack, upper | 302.5 | 251.2 | 336.9 | 274.5 | 52 |
| V2I Ntailn | VCN side's tail, triode at the top control by design | -9.7 | -46.4 | 25.8 | -52.6 | 194 |
| V2I Nfloor1, Nfeed1 | lower halves of the stacks, triode by design | -118.3, -98.7 | -139.2, -117.1 | -103.9, -85.4 | -90.3, -75.1 | 714, 52 |
| V2I Nmirdio, Ntaildio | diodes | 36.2, 85.6 | 38.4, 107.1 | 35.7, 68.7 | 163.9, 178.4 | 399, 52 |
| Ring reference Npsumb (Npsuma below it, triode) | floor diode | 70.2 | 78.5 | 63.3 | 213.0 | 21 |
| Ring reference Nffeed | feed of the falling reference's core | 111.9 | 48.0 | 162.0 | -12.7 | 9 |
| Ring reference Nfollow | follower of the core | 171.9 | 122.4 | 209.6 | 7.8 | 9 |
| Ring reference Nfpref | the core's diode | -1.7 | 7.8 | -11.5 | 148.1 | 9 |
| Ring reference Npfallb (Npfalla below it, triode) | sum's feed, upper | 261.9 | 218.1 | 292.1 | 231.5 | 41 |
| Ring reference Nsuma, Nsinka (Nsumb, Nsinkb below, triode) | summing diode and sink, upper | 125.2, 289.7 | 147.9, 247.4 | 106.6, 316.9 | 228.2, 215.3 | 21 |
| Ring reference Ntrim, Nsteal | supply trim | 152.4, 150.4 | 171.5, 176.3 | 133.6, 132.3 | 237.9, 251.8 | 20 |
| Ring reference Nvgs | Vgs device | 336.0 | 383.5 | 296.5 | 525.4 | 11 |

The start-up kick stack, the enable and trim-enable switches, the start-up pull-down and the SETTLE bypass are listed by the oscillator bench too, and are either off (under 0.1 µA) or switches in triode. A diode's margin says nothing about headroom, because its own current sets its Vds.

The ss-cold crossing has 94.3 mV at its own supply and temperature (the VCP side's tail binds), where the deck that put its IRING on an operating point at 0.665 V and 125 °C read 59.1 mV (design review Z1). The oscillator bench now runs a crossing's headroom at the crossing's own supply and temperature when bench/crossings.py runs it. At a corner the row keeps 0.665 V and 125 °C.

Two devices outside the ring_headroom row bind. The ring reference's Nffeed has 48.0 mV at ss and sits 12.7 mV in triode at ss-cold, and Nfollow has 7.8 mV at ss-cold. Both are on VDD in the falling reference's core, so any rail that carries the ring reference, as Z4 requires, starts with no dropout left at ss-cold. Neither is judged by a row today.

## The regulator's form

At ss the floor's output device leaves 23.7 mV of dropout above its 50 mV, and with the ring reference on the same rail, Nffeed leaves none. That rules out the sources' own rail unless room is made first (IRING lowered and the ring reference's core reworked), and even then the rail must carry the ring reference and the V2I together, because either alone is 18 to 27 times worse than both.

The domain's supply gain is the sources' output conductance and nothing else of note: the bias, the ring's wells and the capacitance add under 0.2 ps. So 31 to 37 dB is 31 to 37 dB more output resistance at IRING, whichever way it is bought. The third form (an amplifier that holds the floor stack's inner node) raises exactly that resistance, needs no dropout on the family, and leaves the floor, feed and mirror diodes on VDD where their gates already follow it. The second form (a pass device feeding IRING through a replica) also takes VDD off the sources' Vds, with about 0.25 V for the pass device, but the replica's reference current would come from the same kind of sources and carry the same 2 to 3 GHz/V unless the replica's sources are themselves given the output resistance. Both remaining forms must be judged at 3 to 4 MHz as well as at 10 MHz.

## Deck problems met on the way

The `.ac` deck first named its output files `ac_$input.txt`, which ngspice read as a variable called `input.txt`, so every run failed with "no such variable" (tt, uncommitted on 2c52dc3). The files are now named by the input alone. The first delay measurement paired the edges of the two supply steps by count, and at tt one run had one more PRE_IN edge inside the window (44 against 43), so edges are now paired with their nearest partner within 50 ps.

## On the scaled ring

`make supply` was run again at tt, ss and ff on revision 3f294d1 (the ring's current domain scaled by two, the six-bit pump code), schematic with 0.15 fF wires. Scaling at constant current density leaves the supply gain where it was, because the sources' output admittance grows with the current it steers.

| 10 mV tone, ps peak at worst from 100 kHz to 100 MHz | tt | ss | ff |
|---|---|---|---|
| Ring's domain, GHz/V at 10 MHz | 2.09 | 2.06 | 2.92 |
| Ring's domain | 68.9 | 67.2 | 98.1 |
| Divider | 0.66 | 0.89 | 0.47 |
| Output buffer | 0.85 | 1.17 | 0.59 |
| Pump, common mode and differential | 0.17, 0.24 | 0.32, 0.05 | 0.11, 0.07 |
| Sum, coherent | 69.1 | 67.5 | 98.1 |
| Capacitance from VDD into IRING, fF | 26.9 | 25.4 | 28.6 |

The capacitance from VDD into IRING doubled with the sources, and stays far below the 170 fF that 2 ps would allow. The headroom of the row's devices at 0.665 V and 125 C is unchanged (Nfloor2 144.4 / 73.8 / 193.2 mV, Nmirout 151.9 / 87.2 / 199.0 mV, Ngmp 123.7 / 121.8 / 124.1 mV at tt / ss / ff).
