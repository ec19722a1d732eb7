# Bias: NaN operating point when disabled at ff

With EN low at ff (-40 C), the stacked mirror and start-up nodes float on leakage alone, and the operating point came out as NaN.

Fix: the bias bench runs with `rshunt=1e9`. A bench that starts the loop with EN low at ff needs the same.
