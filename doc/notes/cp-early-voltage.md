# Pump: 0.3 V Early voltage with equal stacks

Stacks of two equal slvt devices gave the sources an Early voltage of about 0.3 V, far from the 3 V that the static phase error budget needs.

Fix: lvt self-cascodes with the drain-side device four times wider (120 and 480 fins for the PMOS sources, 30 and 240 for the NMOS sinks), at a low current density, with 32-fin switches. cp_current now gives 4.0 V for the source and 12.8 V for the sink at tt, but only 2.0 and 2.1 V at ss.
