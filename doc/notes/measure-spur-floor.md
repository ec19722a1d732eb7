# Spur measurement: a clean clock gave -inf

The reference spur from a clock's edges returned -inf when the fitted tone was exactly zero, which happens on edges that lie on a binary grid. A printed -inf is no number that a limit can judge.

Fix: the spur is held at a floor of -200 dBc. That is far below any limit, and above the fit's rounding on a clean clock at 6.25 GHz, which is near -300 dBc.
