# Operating points at the cold crossings

The first crossing runs on the ring reference stopped in three places, every one at -40 C with passives 1.2: the settle bench's run with REF held high at ss and 0.665 V, the same run at ff and 0.735 V, and the model bench's kick-period run at band 48 at ff and 0.735 V. Each ngspice log ends with "Transient op failed, timestep too small", after dynamic gmin, true gmin and source stepping had all failed, on the bias's or the sequencer's enable node.

## Cause

These decks start from gmin stepping (`noopiter`), because at tt a plain first iteration of the settle deck went to NaN with EN low and REF held. At the cold crossings the reverse holds. Run by hand in the crossing's folders without `noopiter`, the held runs converged at all four crossings (for example 128.9 uA with REF held high at ss and -40 C), and so did the period run at band 48. With `noopiter` kept and `gminsteps=100`, or with source stepping alone, they still failed. Without `noopiter` the REF-held-low run at tt failed, so neither setting serves every corner.

## Fix

A run that starts from gmin stepping and fails is run once more without `noopiter` (`spice.run_plain_on_failure`, used by every block deck of the model bench, and the settle bench's REF-held runs). The repeat is named with `_plain` in the run folder, and a deck that still fails stops the bench as before.
