# Divider: speed sweeps that started at the limit or stopped at their top

The divider's speed deck swept upward from 12 GHz, the speed that the divider must count. A miscount at the first point printed 6 GHz, the value the figure started from, and not a frequency that was tried. At tt the divider counted every point up to 40 GHz, the top of the sweep, so 40 GHz was the last point tried and not where counting stops. The prescaler's deck started at 8 GHz but went on simulating after the first miscount.

Fix: both decks sweep upward from 8 GHz in 2 GHz steps to 16 GHz and 4 GHz steps to 60 GHz, and stop at the first miscount. `div_fmax_ghz` and `prescaler_fmax_ghz` are the last frequency counted below it, and `div_fmiss_ghz` and `prescaler_fmiss_ghz` the first miscounted one. A miscount at 8 GHz prints no figure, so the limit reads it as missing, and a sweep that counts up to 60 GHz says that its figure is a lower bound.
