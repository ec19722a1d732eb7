# Ring reference: a lower-density Vgs device changed the temperature slope

Nvgs was widened from 10 to 40 rvt fins to lower vres. At 0.645 V on a rail 20 mV below VDD, vres fell by 63 mV at ss (0.665 V, 125 °C) and 35 mV at ss-cold, and Nffeed and Nfollow gained 44 and 41 mV at ss-cold (to 14.0 and 33.0 mV), still short. The ring current fell by 29% at ss, which a larger Cfall would have restored, but vres now fell much faster when hot. The ratio of vres at 125 °C to vres at -40 °C went from 0.876 to 0.770 at ss. The falling current's temperature slope is what the trim and the ring's own drift were balanced against, so that change would have moved every band's drift. These are operating points of the oscillator's headroom deck with the ring reference and the V2I on the lowered source (averaged view, schematic, uncommitted on 6b946f6).

## Fix

Nvgs became 7 lvt fins. The lower threshold gives 40 to 44 mV less vres at every point, and the higher density keeps the ratio (0.845 against 0.847 at tt and 0.7 V, with the wide follower). See the note on the ring reference's headroom.
