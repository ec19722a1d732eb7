# Ring reference: a wider core diode broke the sum's mirror

To raise the follower's drain, the core's diode Nfpref and the feed Nffeed went from 16 to 64 slvt fins, and the sum's feed (Npfalla and Npfallb) from 133 to 532 fins each, the same ratio. The diode's Vsg fell by about 40 mV at ss-cold and 58 mV at ss, so Nfollow gained 38 mV at ss-cold (-8.4 to 30.0 mV) and 52 mV at ss. Nffeed gained only 15 mV at ss and 17 mV at ss-cold (-30.0 to -13.2 mV). These are operating points of the oscillator's headroom deck with the ring reference and the V2I on a source 20 mV below VDD (averaged view, schematic, uncommitted on 6b946f6).

The ring current rose by 23% at ss, 32% at tt and 42% at ff at 125 °C, and by 7% at ss-cold. At 125 °C the wide diode's Vsg was only 0.08 V, 30 to 50 mV below its own vdssat, so its current depended on its Vds while the stacked copy in Npfall, at its usual Vds, did not follow it. A diode that is not saturated takes the mirror's ratio with it, and it did so by a different amount at each temperature.

## Fix

The diode, the feed and the sum's feed stay at 16, 16 and 133 fins. The follower's room comes from a lower vres instead (Nvgs as 7 lvt fins), which leaves the mirror alone. See the note on the ring reference's headroom.
