# The ring's supply regulator

The regulator, `dahtex_ldo`, is a PMOS pass device from VDD to a rail VREG about 20 mV lower. VREG carries whole current families: the ring reference (both views), the V2I and the ring's PMOS wells. The bias block stays on VDD, because its supply gain is 0.002 GHz/V. Since the floor's gate reference (Cfloor's plate and the floor diode) and the floor's source now sit on the same rail, the ring reference's supply trim is referred to VREG as well.

The reference is VDD times 0.97 from a 1.03 MΩ and 33.3 MΩ divider with 150 pF on its midpoint, which puts its pole near 1 kHz. While SETTLE is high, a copy of the divider at a thousandth of the resistance is switched onto the midpoint, so the rail starts with EN. A ratio of matched resistors has no process spread, and an absolute reference would lose the 20 mV to that spread. The error amplifier has two stages: an rvt NMOS pair with wide slvt PMOS loads, then a PMOS common source with an NMOS sink. Both stages take their current from the bias block's NCEIL. It is compensated by a 1.5 pF Miller capacitor in series with 15 kΩ. The pass device (slvt, 12000 fins) sits near weak inversion at the domain's largest current, and 400 pF holds the rail at high frequency.

| Port | Direction | Function |
|---|---|---|
| EN | in | enables the regulator with the bias. While EN is low the pass device is off and the rail leaks down |
| SETTLE | in | high for the BIAS state's 1024 REF cycles, switches the fast divider onto the reference |
| NCEIL | in | the bias block's NMOS mirror gate, for the amplifier's tail and sink |
| SENSE | in | the rail as the amplifier sees it, tied to VREG at the domain |
| VREG | out | the ring domain's rail |
| VDD, VSS | supply | |

SENSE is a pin of its own so that the rail is sensed at the ring's domain and so that a bench can break the loop there without moving the operating point. The top level ties it to VREG.

## Why the sources' rail

A 10 mV tone on VDD moves the output by 69 / 67 / 98 ps peak at tt / ss / ff (worst from 100 kHz to 100 MHz, the supply-path note on the scaled ring), and nearly all of it is the output conductance of the sources that feed IRING. An operating point of the floor stack and the V2I's mirror at the top control (IRING held at 0.360 / 0.409 / 0.326 V, on 6b946f6) gives:

| Device | tt gm, mS | tt gds, mS | ss gds, mS | ff gds, mS | tt current, mA |
|---|---|---|---|---|---|
| Nfloor1 (lower, triode) | 16.9 | 46.0 | 41.0 | 50.7 | 1.22 |
| Nfloor2 (upper) | 26.7 | 0.86 | 1.16 | 1.09 | 1.22 |
| Nmirout | 15.0 | 0.52 | 0.63 | 0.71 | 0.83 |

The architecture offered three forms, and two of them fail on arithmetic.

An amplifier that holds the floor stack's inner node (floormid) against VDD would raise the floor's output resistance, but Nfloor1 is in triode with 46 mS. The amplifier's input noise then reaches the ring current as gds1 times its noise. The floor_noise row allows 4e-16 /Hz at 1 MHz and the sources already use 2.4e-16 at tt, which leaves about 6.6e-22 A²/Hz on the ring's 2.05 mA. That is 0.56 nV/√Hz at floormid. A pair with that noise needs about 70 mS on each input device, which is near 3 mA each even in weak inversion, more than the ring itself draws.

A pass device on the ring's own node with a replica reference leaves the pass device about 0.25 V, but the replica's reference current comes from the same kind of sources, with the same relative supply sensitivity. The replica's sources would need the very output resistance that we are trying to avoid building.

So the regulator supplies the sources' rail. The rail must carry whole families, because a rail under part of a family makes the supply gain about fifty times worse (design review Z4).

## Dropout

At 0.665 V and 125 C the rail may drop only about 20 mV. The floor's upper device Nfloor2 has 73.7 mV above Vdsat at ss without the regulator, and the row needs 50 mV. The V2I's input device Ngmp also loses the whole drop, because its gate sits at the pump's VDD/2 from raw VDD. We did not widen the floor stack or the output mirror. The floor's current is set by its ratio to the ring reference's floor diode, so widening Nfloor1 and Nfloor2 alone would change the ring current, and the diode is in the ring reference.

The drop is 20.9 / 19.6 / 22.0 mV at tt / ss / ff (ldo bench, both control limits within 0.2 mV). Then the headroom deck gives these margins at 0.665 V and 125 C, with IRING held at the supply-path note's levels (uncommitted on 6b946f6, operating point, schematic):

| Margin, mV | tt | ss | ff | ss without the regulator |
|---|---|---|---|---|
| Nfloor2 | 124.9 | 53.5 | 174.1 | 73.7 |
| Nmirout | 132.6 | 67.2 | 179.9 | 87.1 |
| Ngmp | 104.6 | 102.4 | 105.5 | 121.8 |
| Ntailp | 133.8 | 99.9 | 156.1 | 101.2 |
| Ring reference Nffeed | 94.6 | 30.3 | 145.3 | 48.0 |

The ring_headroom row keeps 3.5 mV at ss. The ring reference's Nffeed, which that row does not judge today, falls from 48.0 to 30.3 mV at ss, and its rework must allow for the drop.

## Results

The ldo bench (bench/ldo.py) loads the regulator with the bias, the averaged ring reference and the V2I with IRING held, and drives VDD through 0.5 Ω and 1 nH from an ideal source. The band-switch run adds the ring itself. Each figure below is the worse of the control's two limits. All come from a private copy of 6b946f6 with the regulator and its integration added, schematic with 0.15 fF wires, and each corner costs 0.5 to 0.7 CPU minutes.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| ldo_psrr, worst from 100 kHz to 1 GHz | at least 20 dB | 11.6 | 7.6 | 14.0 |
| ldo_psrr_10mhz | at least 30 dB | 14.9 | 8.3 | 21.8 |
| ldo_phase_margin | at least 45° | 68.0 | 102.5 | 48.3 |
| ldo_start | at most 1 µs | 0.31 | 0.47 | 0.19 |
| ldo_load_step | at most 200 ns | 0 | 0 | 0 |
| ldo_iq | at most 15% | 8.4 | 7.0 | 10.6 |

The rejection at the largest current at tt is 39.8 dB at 100 kHz, 29.6 dB at 1 MHz, 20.3 dB at 3.2 MHz, 14.9 dB at 10 MHz, 12.6 dB at 100 MHz and 24.5 dB at 1 GHz. At ss the DC loop gain is only 27 dB, so even 100 kHz reaches just 27.6 dB. The supply-path note asks for 33.7 / 33.0 / 36.9 dB at 3 to 4 MHz, and the regulator gives 18.8 to 21.5 / 10.3 to 11.9 / 27.6 to 30.7 dB there. Both rejection rows therefore miss at every corner. The compensation note explains why a pass device with 20 mV across it cannot reach them and lists what was tried.

The band switch (32 to 16, the search's first step, ring running) moves the rail by 1.3 / 39 / 19 µV, far inside 1%. The ldo_load_step row is therefore met with no settling at all. It is a real measurement, but it says only that the ring's own switching barely loads the rail, because the rail feeds current sources.

The rail's noise with the loop closed, from `.noise` at the top control (BSIM-CMG's default flicker), is flat near 7.0 to 7.9 nV/√Hz at tt and 5.9 to 6.2 at ff from 1 MHz to 100 MHz, against the 19 and 14 nV/√Hz that 0.5 ps allows. At ss it is 14.2 nV/√Hz at 100 kHz and 6.3 to 9.9 above 1 MHz. Below 100 kHz it rises to 28 nV/√Hz at 10 kHz and 119 at 1 kHz at tt, which is the reference divider's noise under its 1 kHz pole, where the PLL's loop tracks it.

The rail sits 1.4 / 1.1 / 1.2 mV (0.2%) higher while SETTLE is high than after it falls (tt / ss / ff, the start deck's last point against its enabled operating point). The input pair's gate leakage across the slow divider's 1 MΩ pulls the reference down by about 1.3 mV at tt, which the fast divider, a thousand times stiffer, does not show. The step relaxes with the reference's 1 kHz pole.

With doubled wire loads (0.3 fF) every ldo row moves by under 0.2 dB, 0.2 degrees and 1 ns at every corner, and the least margin stays ff's 48.1 degrees.

## In the PLL

The top level puts the regulator between VDD and the ring reference, the V2I and the ring, with SENSE tied to VREG. The oscillator, settle and model benches were run on a private copy of 6b946f6 with the regulator added, and on a clean copy of 6b946f6 for comparison (schematic, 0.15 fF wires).

| Row or figure | Bench, corner | 6b946f6 | With the regulator |
|---|---|---|---|
| band_overlap, % | osc, tt | 23.98 | 23.68 |
| range_low, GHz | osc, tt | 3.398 | 3.404 |
| range_high, GHz | osc, tt | 10.47 | 10.46 |
| drift_margin, % | osc, tt | 9.42 | 9.13 |
| ring_headroom, mV (Ngmp binds) | osc, tt | 123.7 | 104.6 |
| Ring domain's supply current, µA | osc, tt | 2812 | 2926 |
| floor_settle, µs | settle, ss | 1.932 | 1.922 |
| Floor current at SETTLE's fall, % from final | settle, ss | 0.745 | 0.744 |
| bandwidth, MHz | model, tt | 11.39 | 11.35 |
| peaking, dB | model, tt | 0.924 | 0.927 |
| jitter, ps | model, tt | 1.145 | 1.161 |
| relock, µs | model, tt | 0.484 | 0.480 |
| lock_slope_ratio | model, tt | 1.010 | 1.010 |
| floor_noise, /Hz | model, tt | 2.42e-16 | 2.57e-16 |

The band centres move by -0.019 to -0.027% and the bands' gain by -1.06 to -1.21%, so the oscillator tables in model/params shift by that much. At a fixed code the centre's move over 0.665 to 0.735 V falls from 0.81 to 0.58% at band 18, and its move from -40 to 125 C changes by up to 0.4 points from band to band. floor_noise rises by 6.5%, which is the regulator's own noise reaching IRING through the V2I's noise deck.
