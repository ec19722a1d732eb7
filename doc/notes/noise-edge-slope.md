# Edge jitter: `meas ... deriv ... when` is not supported

The edge slopes of UP, DN and DIV were first taken with `meas tran NAME deriv v(up) when v(up)=0.35 rise=1`. ngspice 45 stops that measure with "function 'deriv' currently not supported".

Fix: the transient writes the three outputs with `wrdata`, and the slope at VDD/2 is a line fitted to the samples within 2 ps of the first rising crossing (0.5 ps steps).
