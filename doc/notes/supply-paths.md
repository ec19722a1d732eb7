# Supply paths

A tone on VDD reaches CLKOUT by five paths: the ring's current domain (regulator, bias, ring reference, V2I and the ring's wells), the pump's common mode and differential, the divider, and the output buffer. We measure each one on its own, with the other blocks on clean supplies and every block loaded by its real next stage, and convert it to ps peak at the output for a 10 mV tone through the model's closed loop at the calibrated lock point. The paths add as complex values, so the sum is coherent.

The decks carry the ring's regulator as the top level does. VDD feeds the regulator (dahtex_ldo) and the bias, and the regulator's VREG feeds the ring reference, the V2I and the ring's VDD pin (its PMOS wells), with SENSE on VREG. The buffer, the prescaler, the counters and the phase detector stay on VDD. bench/supply.py puts the regulator in only where the netlist has dahtex_ldo, and otherwise replaces its instance with a zero-volt source from VDD to VREG. `--baseline` ties VREG to VDD in the same way, and `--with-baseline` prints the baseline as well, each of its figures prefixed with baseline_. A quiet rail for the divider's retiming flip-flop, the DIV driver and the buffer's last stages was tried and has been withdrawn for now, so the divider's and the buffer's lines are measured on VDD.

`make supply CORNER=tt` (or ss, ff) writes build/supply-CORNER.txt. The sign-off bench `supply` runs the same script at every corner with one ngspice at a time, in about 1.1 CPU minutes a corner. `--with-baseline` about doubles that.

## What the bench prints

| Figure | Meaning | Row |
|---|---|---|
| supply_jitter_ps | output's peak time deviation for a 10 mV peak tone on VDD, worst from 100 kHz to 100 MHz, every path summed | supply_jitter at most 2 ps, supply_jitter_stretch at most 1 ps |
| ldo_noise_jitter_ps | rms jitter from 10 kHz to 100 MHz from the noise at VREG, through the ring current per volt of the rail | ldo_noise_jitter at most 0.5 ps |
| tone_PATH_worst_ps, tone_PATH_worst_hz, tone_PATH_ps_at_FREQ | each path's worst and its value at 1, 10, 30 and 100 MHz (ring_domain, pump_common, pump_differential, divider, buffer, sum) | |
| rail_rejection_db, rail_rejection_hz, rail_rejection_db_10mhz | VDD to VREG, the least from 100 kHz to 1 GHz and at 10 MHz | the regulator's own bench judges these |
| rail_ghz_per_v_10mhz, rail_noise_nv_1mhz | the ring per volt of the rail alone, and the rail's noise density | |
| delay_buffer_clkout_ps_per_v, delay_buffer_prein_ps_per_v, delay_divider_ps_per_v | delay per volt of VDD from RINGOUT to CLKOUT and to PRE_IN, and from PRE_IN to DIV | |
| regulated | 1 where the run had the regulator, 0 where VREG was tied to VDD | |
| headroom_* | the ring's supply path at 0.665 V and 125 C (below) | ring_headroom is the oscillator bench's |

Without dahtex_ldo in the netlist the bench prints every other figure with VREG tied to VDD and then exits non-zero, because ldo_noise_jitter_ps can't be made. It never prints a rail without noise as zero. With `--baseline` it makes no claim about the regulator and exits 0.

## How each path is measured

A ring oscillator has no small-signal operating point, so the ring's frequency path is split at IRING.

| Step | Deck | What it gives |
|---|---|---|
| Regulator, bias, averaged ring reference, V2I and ring together at the lock band and control, 1.2 ns | bench/supply_chain.sp | lock current, IRING's mean level and VREG |
| `.ac` from 5 kHz to 1 GHz with IRING held at that level, one input toned at a time: VDD, the control's common mode, IRING itself, and an ideal rail | bench/supply_ac.sp | current into the ring per volt of each input, the sources' output admittance, VREG per volt of VDD |
| `.noise` at VREG in the same circuit, no tone | bench/supply_ac.sp | the rail's noise with its real load |
| The ring fed by an ideal source at the lock current, 1.2 ns each at ±1% current and at ±10 mV on the ring's own VDD (its PMOS wells, at VREG's level) | bench/supply_fed.sp | dF/dI, the ring's conductance at IRING, dF/dVDD at fixed current |
| The same fed ring with the buffer and the divider (prescaler, counters, DIV driver into the phase detector and the logic's clock load) at ±20 mV on their VDD, 10 ns each | bench/supply_fed.sp | delay per volt from RINGOUT to CLKOUT and to PRE_IN, and from PRE_IN to DIV |
| Bias, phase detector and pump driven by clean REF and DIV (DIV 2 ps late) at the calibrated code, filter common mode moved by 50 mV, pump supply moved by 20 mV, two reference cycles each | bench/supply_cmfb.sp | common-mode and differential charge a cycle per volt of the pump's supply, and the CMFB's restoring charge per volt of common mode |

The ideal rail is a copy of the ring reference and the V2I (with a bias of its own) on a source that a VCVS holds at VREG's operating point, so the copy sits where the regulator puts the rail and only its own source carries the tone. Its current per volt is the rail gain that the regulator's noise passes through.

The held IRING reads every current that the sources deliver. With the node free, that current divides between the ring's own conductance (6.9 to 10.1 mS), the sources' output admittance and the 350 fF decoupling capacitor, and bench/supply.py applies that division. The ring's frequency per volt is then dF/dI times the ring's share of the current, plus dF/dVDD at fixed current.

The pump's common mode is the pump's supply charge into one side's filter impedance against the CMFB's restoring charge, and it reaches the ring through the V2I's common-mode transfer from the `.ac` run. The differential charge goes into both sides and reaches the ring through Kvco. Both are frequency deviations inside the loop.

Each delay is timed on the edge that the next stage acts on. CLKOUT is timed on its rising edge, which RINGOUT's rising edge launches. PRE_IN is timed on its rising edge, because the prescaler's TSPC flip-flops evaluate while PRE_IN is high, and RINGOUT's falling edge launches it through the buffer's three inversions. DIV is timed on its rising edge against PRE_IN's rising edges.

A frequency deviation inside the loop is shaped by the error transfer 1/(1+G). A delay in the feedback path (the divider, and the buffer's PRE_IN tap) is copied to the output by G/(1+G) with the opposite sign. The buffer's delay to CLKOUT passes as is, so the buffer's line is the CLKOUT delay less G/(1+G) times the PRE_IN delay. Paths add as complex values at each tone frequency. The loop is model/loop.py's, with the band and pump code that the model's search and calibration pick at N = 25 (the bench prints both), and the tone frequencies run from 100 kHz to 100 MHz in ten steps a decade.

## The regulator's noise

The noise at VREG comes from `.noise` in the `.ac` circuit, so the rail carries its real load: the ring reference, the V2I and IRING held at the running ring's level. It holds every device whose noise reaches VREG, the regulator's own and its load's. Its PSD times the squared rail gain is a current noise into the ring, which takes the ring's share at IRING and dF/dI to a phase noise, and the model's error transfer 1/(1+G) at N = 25 to the output. The integral from 10 kHz to 100 MHz is ldo_noise_jitter_ps. These are the steps by which the model bench integrates the ring current's noise (model/noise.py's current_phase_noise and closed_loop), but the model's jitter row takes the worst of N = 20, 25 and 28.

The model bench draws the same line from the same deck. It holds IRING at the V2I noise run's level, takes the rail gain without the ring's share and uses the V2I's own K_I, as for the V2I's noise. Once bench/v2i_noise.sp puts the regulator in, the V2I's `.noise` of the ring current already contains the rail's noise. The regulator is then a share of v2i_bias (jitter_share_ldo, jitter_ldo_ps, and ldo_inside_v2i_bias = 1) and is not added to the total. doc/plots.py draws it dashed in the phase noise by source. If the regulator is in the netlist but not yet in that deck, it is added to the total as a source of its own (ldo_inside_v2i_bias = 0).

`signoff sim signoff/dahtex.toml model --corner tt` on a private copy of the tree (uncommitted on 6b946f6, the regulator as it stood at 23:13 UTC, bench/v2i_noise.sp carrying it, and the buffer, counters and divider decks of 6b946f6) gave jitter_ps 1.175 at N = 20, with jitter_share_ldo 0.026 inside v2i_bias's 0.377 and jitter_ldo_ps 0.191. The supply bench gave 0.189 ps at N = 25 on the same regulator, so the two code paths agree. The model bench took 4.7 CPU minutes.

## With the regulator

These figures are from `python3 bench/supply.py --corner C --with-baseline`, uncommitted on 6b946f6 with the work tree as it stood at 00:14 UTC (the regulator and ring reference still being designed, the buffer and counters on their 6b946f6 pins), schematic with 0.15 fF wires and the model's closed loop at N = 25. Each corner took 2.0 to 2.1 CPU minutes. `signoff sim signoff/dahtex.toml supply --corner tt` on the same tree at 00:12 UTC gave the same tt figures in 1.06 CPU minutes (supply_jitter missed at 9.46 ps against 2, ldo_noise_jitter met at 0.187 ps against 0.5). They show what the bench measures on the blocks of that moment and must be run again on the committed ones.

| 10 mV tone, ps peak, worst from 100 kHz to 100 MHz | tt | ss | ff |
|---|---|---|---|
| Ring's domain | 8.94 at 7.9 MHz | 23.06 at 6.3 MHz | 5.36 at 10 MHz |
| Divider | 0.65 at 2.5 MHz | 0.91 at 2.0 MHz | 0.49 at 3.2 MHz |
| Output buffer | 0.88 at 32 MHz | 1.21 at 32 MHz | 0.61 at 40 MHz |
| Pump, common mode and differential | 0.16, 0.24 | 0.32, 0.05 | 0.11, 0.07 |
| Sum, coherent (supply_jitter_ps) | 9.46 | 23.47 | 5.73 |
| Sum with VREG tied to VDD | 68.59 | 67.23 | 97.02 |

| The rail and the delays | tt | ss | ff |
|---|---|---|---|
| Band and pump code at N = 25 | 25, 17 | 26, 22 | 30, 13 |
| VREG, V | 0.679 | 0.645 | 0.713 |
| VDD to VREG, least from 100 kHz to 1 GHz, dB | 12.6 at 158 MHz | 7.9 at 63 MHz | 15.5 at 316 MHz |
| VDD to VREG at 10 MHz, dB | 15.5 | 8.6 | 22.5 |
| Ring per volt of the rail alone at 10 MHz, GHz/V | 2.10 | 2.26 | 2.90 |
| Ring's domain per volt of VDD at 10 MHz, GHz/V, with VREG tied to VDD | 2.08 | 2.06 | 2.89 |
| Ring's domain per volt of VDD at 10 MHz, GHz/V, with the regulator | 0.352 | 0.844 | 0.216 |
| Noise at VREG at 1 MHz, nV/√Hz | 7.9 | 9.9 | 6.2 |
| Jitter from the rail's noise (ldo_noise_jitter_ps), ps rms | 0.187 | 0.220 | 0.212 |
| RINGOUT to CLKOUT, ps/V | -80.9 | -110.8 | -56.3 |
| RINGOUT to PRE_IN, ps/V | -45.5 | -53.1 | -36.5 |
| PRE_IN to DIV, ps/V | -58.4 | -84.3 | -41.9 |

The ring moves by 2.10 GHz per volt of the rail alone at 10 MHz (tt), the same as the domain without a regulator, so the ring's domain line falls by about the rail's rejection (2.08 to 0.352 GHz/V is 15.4 dB, against 15.5 dB from VDD to VREG). The 31 to 37 dB that the domain needs at the error transfer's peak (What the split means, below) is what the row asks of the regulator. At ss the rail rejects only 7.9 to 8.6 dB, which leaves the ring's domain at 23 ps.

The divider, the buffer and the pump come to 1.9 / 2.5 / 1.3 ps at tt / ss / ff, taken at their own worst frequencies. With the divider and the buffer on VDD the row can't be met by the regulator alone. The baseline's domain at 10 MHz is within 1.2% of the oscillator bench's 2c52dc3 figures (ghz_per_v_domain_10mhz_against_osc 0.988 / 1.006 / 0.997), and its capacitance from VDD into IRING is 26.9 / 25.5 / 28.5 fF.

## The ring's domain

The figures in this section and the next two come from the first form of the `.ac` deck on 2c52dc3, which gave the bias, the ring reference and the V2I a supply each. The bench now tones VDD as a whole. The sum of the parts at 10 MHz agrees with the oscillator bench's transient tone (`python3 bench/osc.py --corner C --supply BAND` on 2c52dc3: 2.10 / 2.05 / 2.90 GHz/V) within 1.2% at every corner, so the split stands in for the oscillator. bench/supply.py prints the ratio as ghz_per_v_domain_10mhz_against_osc against those 2c52dc3 figures for a run without the regulator. They must be replaced once the oscillator bench's tone is run on new circuits.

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

The ring's domain comes out 10 to 13% high at 10 MHz, which is the model loop's error transfer against the transistor loop near its bandwidth. The buffer comes out 35% high. Its delays are quasi-static, and its first stage is AC-coupled with a 1 MΩ self-bias of about 3 ns, so its trip point follows VDD only below about 50 MHz. The divider's and buffer's delay per volt is -58 / -84 / -43 ps/V (PRE_IN to DIV) and -81 / -111 / -56 ps/V (RINGOUT to CLKOUT) against -30 / -34 / -24 ps/V (RINGOUT to PRE_IN) at tt / ss / ff. The bench then timed PRE_IN on its falling edge, as it did for the scaled ring below. On the blocks of the 00:14 UTC runs the rising edge, which the prescaler counts on, puts the buffer's worst about 3% higher (Problems met on the way).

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

With the ring reference and the V2I on VREG (the 00:14 UTC runs in With the regulator, 0.665 V and 125 °C, IRING 0.357 / 0.408 / 0.321 V) the judged devices have the following margins at tt / ss / ff: Nfloor2 128.9 / 54.8 / 179.9 mV, Nmirout 136.4 / 68.4 / 185.5 mV, Ngmp 105.1 / 102.5 / 106.1 mV and Ntailp 135.4 / 100.1 / 158.3 mV. The floor has 19 mV less at ss than on 3f294d1 without the regulator, though the ring reference has also changed since.

## The regulator's form

At ss the floor's output device leaves 23.7 mV of dropout above its 50 mV, and with the ring reference on the same rail, Nffeed leaves none. That rules out the sources' own rail unless room is made first (IRING lowered and the ring reference's core reworked), and even then the rail must carry the ring reference and the V2I together, because either alone is 18 to 27 times worse than both.

The domain's supply gain is the sources' output conductance and nothing else of note: the bias, the ring's wells and the capacitance add under 0.2 ps. So 31 to 37 dB is 31 to 37 dB more output resistance at IRING, whichever way it is bought. The third form (an amplifier that holds the floor stack's inner node) raises exactly that resistance, needs no dropout on the family, and leaves the floor, feed and mirror diodes on VDD where their gates already follow it. The second form (a pass device feeding IRING through a replica) also takes VDD off the sources' Vds, with about 0.25 V for the pass device, but the replica's reference current would come from the same kind of sources and carry the same 2 to 3 GHz/V unless the replica's sources are themselves given the output resistance. Both remaining forms must be judged at 3 to 4 MHz as well as at 10 MHz.

## Problems met on the way

The `.ac` deck first named its output files `ac_$input.txt`, which ngspice read as a variable called `input.txt`, so every run failed with "no such variable" (tt, uncommitted on 2c52dc3). The files are now named by the input alone. The first delay measurement paired the edges of the two supply steps by count, and at tt one run had one more PRE_IN edge inside the window (44 against 43), so edges are now paired with their nearest partner within 50 ps.

We first meant to keep the baseline wiring in the decks under an `.if` on a deck parameter. ngspice resolves the subcircuits of both branches, so a small test deck with an instance of a missing cell in the false branch stopped with "unknown subckt", and the baseline could not run before dahtex_ldo existed. bench/supply.py instead replaces the regulator's instance line with a zero-volt source from VDD to its rail.

With the retimed divider that has since been withdrawn (uncommitted on 6b946f6, tt, schematic) the baseline's two runs at -20 and +20 mV on the buffer and divider gave DIV edges 161 ps apart, one ring period, at every edge, so the pairing within 50 ps failed. The counters had started one PRE_IN cycle apart while the buffer's self-bias was still settling, which is a count and not a delay. The DIV edges are now paired after taking out a whole number of PRE_IN periods (up to two either way), and the rest must still lie within 50 ps.

One baseline run at ff stopped with "timestep too small" at IRING 151 ps into the fed ring's run at -1% current (band 30, 1.553 mA, both rails tied to VDD, uncommitted on 6b946f6 with the quiet rail's first buffer and counters). The same deck failed again when run alone, so it is not a matter of load on the machine. After the buffer and counters gained their SAMPLE pin the whole ff run, baseline included, finished. No cause was found and nothing was changed for it. The ff run of 00:14 UTC, with the buffer and counters back on their 6b946f6 pins, finished, baseline included. If it returns, the fed deck's kicked start is the first place to look.

Until the 00:14 UTC runs the bench timed the buffer's PRE_IN delay on PRE_IN's falling edge, launched by RINGOUT's rising edge. The prescaler counts on PRE_IN's rising edge, and the two edges pass through different devices in each stage, so they move with VDD by different amounts. The bench now times PRE_IN's rising edge against RINGOUT's falling edge. The divider's delay was already taken from PRE_IN's rising edge and does not change. tests/test_supply.py gives the two edges shifts of opposite sign and fails on the falling edge. Both edges were measured on the same waveforms of the 00:14 UTC runs (schematic, model's closed loop).

| Buffer, per volt of VDD | tt | ss | ff |
|---|---|---|---|
| RINGOUT to PRE_IN, falling edge (before), ps/V | -30.8 | -34.1 | -23.7 |
| RINGOUT to PRE_IN, rising edge (now), ps/V | -45.5 | -53.1 | -36.5 |
| Buffer's line, worst, before, ps | 0.86 at 40 MHz | 1.17 at 32 MHz | 0.60 at 40 MHz |
| Buffer's line, worst, now, ps | 0.88 at 32 MHz | 1.21 at 32 MHz | 0.61 at 40 MHz |
| supply_jitter_ps, before | 9.53 | 23.60 | 5.76 |
| supply_jitter_ps, now | 9.46 | 23.47 | 5.73 |

At 1 MHz, where the loop cancels most of the PRE_IN term, the buffer's line falls from 0.48 to 0.33 ps at tt, because a larger PRE_IN delay cancels more of the CLKOUT delay. The two edges have the same sign on these blocks.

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
