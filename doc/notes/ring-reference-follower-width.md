# Ring reference: a wider follower alone moved the temperature balance

The first attempt at the falling reference's headroom widened Nfollow from 8 to 32 slvt fins and left Nvgs as it was (10 rvt fins). In weak inversion the follower's Vgs fell, so sense fell and Nffeed gained 50 to 55 mV at 0.665 V and 125 °C and 36 mV at ss-cold (30.2 to 84.7 mV at ss, -30.0 to 6.1 mV at ss-cold). Nfollow itself gained only 1 to 8 mV (-8.4 to -0.3 mV at ss-cold), because its own Vds is the supply less the diode's Vsg and vres, and neither moved. These are operating points of the oscillator's headroom deck with the ring reference and the V2I on a source 20 mV below VDD (averaged view, schematic, uncommitted on 6b946f6).

The change also moved the ring current. With sense lower, Nvgs's Vds and Nffeed's Vds both changed, and Nvgs needed a higher Vgs for its current, so vres rose by 3.2 to 6.5 mV and the current by 1.6 to 2.5%, more when cold. The current's change from -40 to 125 °C (same deck on VDD, IRING at 0.39 V, 0.7 V) went from -2.19 / -2.47 / +1.45% at tt / ss / ff to -1.40 / -1.84 / +2.27% with 32 fins and -0.63 / -1.20 / +3.09% with 128 fins, against a balance that the trim and the ring were set for.

## Fix

A wide follower was kept (112 fins in the end), and Nvgs went from 10 rvt fins to 7 lvt fins, whose slightly steeper fall when hot takes back the follower's share. The lower vres is also what gives Nfollow its room. See the note on the ring reference's headroom.
