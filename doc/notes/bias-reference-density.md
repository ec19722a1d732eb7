# Bias: pump reference followed the resistor spread

With the reference device as one slvt fin at about 11 uA, Vgs over Rref was flat over the corners (0.329, 0.331 and 0.326 V at tt, ss and ff), but Icp times R moved by +7% and -6% over rscale 0.8 to 1.2 at tt. At that density Vgs rises about 70 mV for each factor of e in current, and the current follows 1/R.

Fix: the reference device is four rvt fins at about 2.5 uA a fin, near weak inversion, with Rref = 38 kOhm. In operating points of the bias alone, IBCP times rscale is 10.16, 9.99 and 9.85 uA over rscale 0.8, 1.0 and 1.2 at tt (+1.7% and -1.4%), and 10.28 uA at ss and 10.04 uA at ff with their own passives.
