# Ring reference: the lvt Vgs device raised the slow corner's current

The first sizes that met the headroom on the rail (Nvgs 7 lvt fins, Nfollow 128 fins, Cfall 102.5 fF, Rfall 261 kΩ, the trim as before) held the ring current at tt within 0.13% but raised it by 2.6% at ss and lowered it by 2.1% at ff (operating points at 0.7 V and 25 °C with IRING at 0.39 V, averaged view, schematic, uncommitted on 6b946f6). An lvt device's threshold spreads over the process by about as many millivolts as an rvt one's, but on a vres about 40 mV lower, so the current spreads more.

That cost the slow corner's rows. The oscillator bench at ss (`signoff sim signoff/dahtex.toml osc --corner ss`) gave a drift margin of 3.59% against 4.10% before and a ring_headroom of 68.0 against 73.3 mV, because IRING at the headroom point rose from 0.409 to 0.413 V. On the rail 20 mV below VDD, with IRING at those levels, the V2I's Nfloor2 fell from 53.0 to 47.8 mV, under the 50 mV that the regulator's headroom row will ask for.

## Fix

The ss current had to come back to its old value without moving the slopes. Scaling both switched capacitors and their resistors together does that, and it was the next attempt (see the note on the cold feed). The final sizes reach it with a smaller trim instead.
