# Pump: the DAC's unit halved to 1.25 uA, and the bias current that moved with it

With the ring's gain near 3.6 GHz/V the calibration picked pump codes of 6 to 11 (design review Z11), where half a code is up to 8.3% of the loop gain. The pump now has a sixth code bit and half the DAC unit: the IBCP input diode has 8 fins in place of 4 (1.25 uA a fin), bit b has 2^b fins, and code 32 gives the 40 uA reference and 75 uA a source that code 16 gave before. The dump buffers' tails and the hold ladder's two mirrors from IBCP got twice their fins, so that their currents stay at 40, 10 and 50 uA. Sources, sinks, steering switches and CMFB are as they were.

## What moved

The IBCP node sits lower at half the current density, and the bias block's output stack then sees more drain voltage and gives more current. Everything mirrored from IBCP rose by about 2.6% (schematic, uncommitted on 2c52dc3, `python3 -m bench.spice bench/cp_current.sp` and `bench/cp_ladder.sp`):

| Figure | Before (code 16) | After (code 32) |
|---|---|---|
| UP source at tt | 75.41 uA | 77.36 uA |
| UP sink at tt | 78.14 uA | 80.04 uA |
| Ladder step at ss | 102.88 mV | 105.63 mV |
| Source drop at the far lock point, top code, tt | 2.11% (code 31) | 2.13% (code 63) |

The pump's current and the ladder's step both feed the loop gain, so K absorbs them. `make trim` on the new tt figures (chord slope 39.35 uA at code 16, steps of ±104.10 mV) gives K = 8397, where twice the old 4266 would be 8532.

## The trim generator

`python3 -m model.trim` first failed with "f(a) and f(b) must have different signs", because its search for K was bracketed at 100 to 8000 and the new K lies above 8000. The bracket now runs to the 14-bit register's top, 16383.
