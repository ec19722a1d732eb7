# Pump: dump buffers short of unity gain, 10.2 ps at code 9 and ss

Once the pump bench ran at the codes the calibration chooses, the static phase error at ss and code 9 came out at 10.20 ps over 30 seeds, above the specification's 10 ps (mean 5.66 ps and σ 1.51 ps at +0.25 V, on 4aa0d54). Code 14 gave 8.09 ps, and code 16 had given 7.53 ps. Nearly all of it is the systematic term at the two lock offsets, which the nominal cells alone put at 5.65 ps.

## Cause

Each dump buffer is a five-transistor follower, and at 0.665 V it has no room at either end of the outputs' ±0.125 V. At the low lock point its stacked tail is squeezed under the input pair, and at the high one the mirror's output device has 0.21 V against its diode's Vsg. Its gain there falls about 7% short of one. With the outputs held at +0.25 V at ss, code 9 and no pulses, dumpp sat 15.6 mV below OUTP and dumpn 7.7 mV above OUTN, against 0.6 mV for both at the common mode. Every pulse shares that difference from the source's and sink's drain nodes onto the output, and the two sides add in the differential charge.

Diagnostic runs on the nominal cells at ss and code 9 (single edge, bench/pump_edge.sp):

| Cells | Error at +0.25 V | dumpp − OUTP, dumpn − OUTN |
|---|---|---|
| as built | 5.65 ps | −15.6, +7.7 mV |
| ideal buffers (a VCVS on each dump node, not a design) | 2.96 ps | 0, 0 mV |
| every buffer device doubled | 5.33 ps | −11.6, +9.1 mV |
| sources' drain device split in two, 480 + 480 fins | 5.90 ps | |

Doubling the buffers hardly helps, because the error comes from headroom and not from the buffers' output resistance. With HOLD on, so that no source current reaches the dump nodes, the offsets were still −6.6 and +12.0 mV.

## Fix

The input pair went from 16 to 64 fins, which lowers its Vgs and leaves the tail room at the low end, and the mirror from 8-fin lvt to 16-fin slvt, which leaves the pair room at the high end. A string of 30 kOhm, 940 kOhm and 30 kOhm between the two dump nodes feeds each buffer's feedback gate 3% of the way toward the other dump node. That raises the differential gain of the pair of buffers by the 7% they lose and leaves the common mode alone. The string is of the filter's resistor kind, so its ratio holds over the passives' spread, and it carries 0.25 uA at the lock points.

Differential dump offset (dumpp − OUTP less dumpn − OUTN) at +0.25 V and code 9, and the nominal cells' error there:

| Corner | Offset before | Offset after | Error before | Error after |
|---|---|---|---|---|
| tt | −17.8 mV | −0.6 mV | 3.46 ps | 1.74 ps |
| ss | −23.3 mV | −4.4 mV | 5.65 ps | 3.39 ps |
| ff | −16.9 mV | 0.0 mV | 3.11 ps | 1.69 ps |

The pump bench over 30 seeds then gave 7.36 ps at ss and code 9 (6.35 ps at code 14), 5.07 ps at tt (4.68 ps at code 12) and 4.62 ps at ff (4.36 ps at code 11), with a364c2d's cells. What is left at ss is the sources' and sinks' output conductance (the overlap's differential current of 2.08 uA at +0.25 V in bench/cp_current.sp, about 0.9 ps) and the switches' charge, which depends on their outputs' levels.

At ss, cp_current's currents at codes 1, 16 and 31 moved by less than 0.1%, the overlap in pfd_overlap.sp by 0.01 ps, pfd_deadzone.sp's net charges by at most 0.007 fC and cp_hold.sp's steps by under 0.001 mV. The pump's supply rose by 3.5 uA in pfd_overlap.sp and 4.7 uA in hold. The leakage at ss stayed at 74.6 nA a side at the common mode and went from 64.4 and 85.5 nA to 65.8 and 85.5 nA at ±0.25 V.
