# Bias: pump reference follower out of saturation

The first cut of the Vgs-over-R pump reference had a two-high lvt diode on top. Its gate sat near 0.37 V at tt, which left the follower that drives Rref about 45 mV from drain to source, in triode. IBCP times rscale then moved by -7% to +12% over rscale 0.8 to 1.2 at ff, because the loop no longer forced the Vgs across the resistor.

Fix: one wide slvt diode and feed device (16 fins). The diode's gate is now 0.50 to 0.54 V over the corners, and the follower has at least 0.17 V (bias operating point at ss, rscale 1.0).
