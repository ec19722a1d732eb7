# Pump: 0.3 V Early voltage with equal stacks

Stacks of two equal slvt devices gave the sources an Early voltage of about 0.3 V, far from the 3 V that the static phase error budget needs.

Fix: lvt self-cascodes with the drain-side device four times wider (120 and 480 fins for the PMOS sources, 30 and 240 for the NMOS sinks), at a low current density, with 32-fin switches. cp_current now gives 4.0 V for the source and 12.8 V for the sink at tt, but only 2.0 and 2.1 V at ss.

## At the lock points

bench/cp_current.sp now reads each device with its output at the two lock points and at the common mode, code 16. The outputs move apart over ±5 mV, as the lock offsets hold them, so that the two CMFB pairs cancel. Figures from 4aa0d54, in V:

| Corner | Source, OUTP low, mid, high | Sink, OUTN high, mid, low |
|---|---|---|
| tt | 12.9, 6.9, 4.8 | 4.3, 15.6, see below |
| ss | 16.2, 8.2, 2.6 | 7.6, 13.3, 3.6 |
| ff | 11.8, 5.5, 4.5 | 3.6, 14.6, see below |

At tt and ff the sink's reading at its low lock point is negative, because there the CMFB pairs' response to the two outputs no longer cancels and outweighs the sink's own conductance. The figure that sets the static phase error is the differential current with UP and DN both on, as in the reset overlap. At +0.25 V it is 2.04, 2.08 and 2.95 uA at tt, ss and ff, about 3% of the source current, which over the overlap is 0.56, 0.88 and 0.51 ps at any code.

A third device in every source and sink (480 and 480 fins in the PMOS, 240 and 240 in the NMOS) took the source's Early voltage at its high lock point at ss from 2.6 to 3.0 V (before the dump buffers were changed) and the overlap's differential current from 2.08 to 1.58 uA, but the current at code 16 fell 16% with the reference unchanged and the error at code 9 rose from 5.65 to 5.90 ps on the nominal cells. With 0.2 V for source and switch at 0.665 V the stack has no room, so it was not adopted.
