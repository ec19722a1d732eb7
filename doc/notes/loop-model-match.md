# Settling run: the model's comparison could not fail

The model_match row used to start the event model with a lead equal to the settling run's first phase error, remove each trace's mean over its last quarter, and take the rms over all 80 cycles. At tt the first sample held 34% of the run's rms energy and agreed by construction, and at ss the tail had not settled, so the tail means took part of the response with them. A model whose loop gain was 0.8 or 1.3 times the run's passed at about 19%.

Cause: the first sample is the step itself and not the loop's response to it, and the last quarter's mean is the static offset only once the tail has settled, which needs several R·C1 (48 cycles at ss).

Fix: the shared first sample is left out, and only the pump's static offset is taken off the run. That offset comes from two `cp_slope.sp` runs at −2 and +2 ps at the run's code and control, where the pump's charge crosses zero. Taking the model's first error to be the run's needs a lead about 2 ps larger at tt, because the first UP pulse already speeds the ring through the filter's resistor before the first DIV edge, so the lead is found by secant steps. With that, the loop bench's settling runs at tt and ss (schematic, 28e9f42) give 1.4 and 1.2%, while the model at 0.8 times its pump gain gives 21.9 and 22.2%, and at 1.25 times 20.1 and 19.5%. The last case still passes, so the loop bench prints the pump gain fitted to the run, and the bandwidth and peaking of the loop at that gain, beside the row.
