# Operating points at the cold crossings

The first crossing runs on the ring reference stopped in three places, every one at -40 C with passives 1.2: the settle bench's run with REF held high at ss and 0.665 V, the same run at ff and 0.735 V, and the model bench's kick-period run at band 48 at ff and 0.735 V. Each ngspice log ends with "Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had all failed, on the bias's or the sequencer's enable node.

## Cause

These decks start from gmin stepping (`noopiter`), because at tt a plain first iteration of the settle deck went to NaN with EN low and REF held. At the cold crossings the reverse holds. Run by hand in the crossing's folders without `noopiter`, the held runs converged at all four crossings (for example 128.9 uA with REF held high at ss and -40 C), and so did the period run at band 48. With `noopiter` kept and `gminsteps=100`, or with source stepping alone, they still failed. Without `noopiter` the REF-held-low run at tt failed, so neither setting serves every corner.

## Fix

The settle bench's REF-held runs are repeated once without `noopiter` when they fail, and the run is named with `_plain` in the run folder. The held currents are judged against the averaged view by the rows `reference_held_low` and `reference_held_high`, so a wrong operating point would show there.

The same repeat was tried for every block deck of the model bench. At ff with passives 1.2 every kick deck then ran without `noopiter`, and the jitter at N = 25 (band 31) came out as 56.3 ps with the ring's figure of merit at 130 dB, against 2.4 ps and 165 dB at the other two N. The kick run's result there is wrong, not the ring, so the repeat was taken back from the model bench, whose run at that crossing stops at the period run of band 48 and stays on the open items.
