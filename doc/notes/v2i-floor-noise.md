# V2I: the floor filter's resistor sets the ring current's noise

With `.noise` on the bias and V2I, IRING held at the running ring's mean voltage (0.42 V at tt) and the current read through that source, the noise of the ring current at 1 MHz is S_I/I² = 3.0e-15 /Hz at tt, 1.3e-15 at ss and 6.6e-15 at ff. The design budget is 4e-16 /Hz at 1 MHz. At the three corners Rfloor alone gives 19, 11 and 33 pA/√Hz of the 23, 15 and 36 pA/√Hz total, and the floor mirror's two devices most of the rest.

Cause: above the 40 kHz pole the floor gate sees Rfloor's thermal noise as sqrt(4kT/R)/(2πfC), about 5 nV/√Hz at 1 MHz, and the 34-times floor mirror turns that into current. The pole keeps the reference's noise out, but not the filter's own resistor.

Not fixed yet. The gate noise above the pole goes as 1/(C·sqrt(R)), so a larger Cfloor lowers it most directly. The model takes the whole spectrum, whose shape is not white plus flicker.

These figures are for the 0.4 mA ring with the floor mirrored from the beta multiplier. The floor now comes from the summed, temperature-compensated reference at about 3.5 times the current, through more mirrors and the supply trim's resistor, and the noise deck has to be run again on it.
