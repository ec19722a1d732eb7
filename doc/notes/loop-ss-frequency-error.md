# Whole loop at ss: the preset missed the ring by 0.05%

The whole loop on transistors (`make loop`, bench/loop.py `--whole`) presets the filter from the ring held in the loop's own deck at STEP 0, 1 and 2, and the model's ring is the line through those three points. On 2c52dc3 the run at ss held only 10 cycles and matched the model to 21.8%. Its trace went down to -22.2 ps where the model's reached -14.8 ps, and it was still 3 ps below the model's at the end. Compared cycle by cycle with the model's ring at the same control, the transistor ring ran 0.042% fast once pulled in, rising to 0.059% by the end. The loop then pulls that error in through C1, whose tail is slow at ss (R·C1 is about 48 reference cycles).

## Where the error comes from

We ran the ring at ss in copies of the loop deck on 2c52dc3 (schematic, band 25, REF held low), each for 16 to 60 ns with the frequency taken from 10 to 16 ns. For the runs with the pump idle, the PFD's DIV input was tied low in a copy of the top level, so the pump and the common-mode feedback never switch. The runs with an ideal source on each filter output used the same copy.

| Run | Control (mV) | Common mode (mV) | Frequency (GHz) |
|---|---|---|---|
| HOLD at STEP 0 | -0.27 | 330.58 | 6.32714 |
| HOLD at STEP 0, shunts at 10 GOhm | -0.27 | 330.59 | 6.30603 |
| pump idle, started at VDD/2 | -0.27 | 332.89 | 6.33128 |
| pump idle, started at VDD/2, the line's preset | -27.41 | 332.89 | 6.25296 |
| ideal sources at the held common mode, the line's preset | -27.41 | 330.58 | 6.24836 |
| pump idle, started at the held common mode, the parabola's preset | -26.89 | 330.97 | 6.25070 |

There are two causes, and together they give the +0.047% of the fourth row.

First, the common mode. In HOLD the ladder's middle tap sets the filter's common mode, and at ss it sits 1.9 mV below VDD/2. The whole run used to start at VDD/2, and in the run the common mode then rose by about 2 mV/us. The V2I's frequency follows the common mode at about 2.0 GHz/V at ss (rows 4 and 5), which is 70% of its differential gain. The path is probably the split tails, single 20 nm devices whose current rises with their drain voltage. So from VDD/2 the ring ran 0.074% faster than the held runs said.

Second, the tuning curve bends. The line's gain was the chord over ±100 mV (2.84 GHz/V), while the curve is 2.62 GHz/V over the upper step and 3.06 GHz/V over the lower one. At the preset, 27 mV below STEP 0, the ring ran 0.026% below the line. The parabola through the three held points gives 6.24849 GHz there, and the fifth row measured 6.24836 GHz.

Some other candidates did not explain the error. The 1 GOhm node shunts of the loop deck (design review Y3) raise the held ring by 0.33% at ss (second row) and account for the whole gap to the oscillator deck's 6.30661 GHz at 10 GOhm. But the held runs and the whole run share them, so they move the preset and the run together. The slow bias nodes did not move either. Over 60 ns held at STEP 0, PFLOOR and the V2I's tail gate moved by under 1 uV, and the ring by -0.007%. We did not run the switched ring reference, because the held runs and the whole run both use the averaged view.

## Fix

The whole run now starts the filter at the common mode of the held run at STEP 0, as the loop starts when HOLD falls (`vcm` in bench/loop_transistor.sp, VDD/2 by default). The preset is where the parabola through the three held points reaches 6.25 GHz. The model's ring is the tangent there, so its gain is the local one (2.954 GHz/V at ss, against the chord's 2.841). The pump's code still comes from the held counts, as the logic takes it.

`bench/loop.py --whole --corner ss` was run by hand on 2c52dc3 and on a copy of it with only this change (schematic, 0.15 fF). The first run gives the same ss row as `make loop`.

| Figure | Before | After |
|---|---|---|
| held_cycles | 10 | 21 |
| match_error_pct | 21.8 | 10.0 |
| lowest phase error, run / model (ps) | -22.2 / -14.8 | -17.3 / -14.4 |
| final_error_ps | -8.72 | -7.41 |
| fitted_gain_ratio | 1.081 | 1.011 |
| spur_dbc | -50.9 | -51.7 |
| ring against the model's ring, pulled in to end | +0.042 to +0.059% | +0.008 to +0.027% |
| transistor run (min) | 11.8 | 13.2 |

At tt and ff on 2c52dc3 the held common mode is 0.45 mV below and 0.41 mV above VDD/2, and the parabola moves the preset by +0.07 and +0.11 mV (held runs only), so those corners change far less than ss. They have not been run whole with the change.

The error that is left grows with the common mode, which still rises by about 0.6 mV over the run. That is the loop's own behaviour after HOLD falls, and the model does not carry a common mode. The ten-cycle run of the sign-off's loop bench is unchanged. It still starts at VDD/2 with its preset from the line, so it keeps this error.
