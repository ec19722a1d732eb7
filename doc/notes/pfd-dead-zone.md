# PFD: reset before the pump saw the pulse

With the NAND reset fed from the flip-flops' internal state, UP and DN were only 3 to 10 ps wide, with 2.8 ps of overlap, so the reset finished before the pulses reached full swing at the pump's switches. That is a dead zone.

Fix: the NAND takes UP and DN as they arrive at the pump's switches, so the reset can't start before both are full swing there. The overlap is now 23 ps at tt, 30.6 ps at ss and 18.1 ps at ff (pfd_overlap), and pfd_deadzone shows a proportional charge down to 1 ps at ff.

Later the flip-flops and the reset NAND were doubled for matching (see the note on the static phase error over mismatch). The overlap at the switches is then 20.0 ps at tt in pfd_overlap, and 20.8, 27.4 and 16.3 ps at tt, ss and ff in the pump bench. pfd_deadzone at tt still gives a charge that changes sign between 0 and 1 ps and grows steadily on both sides (-0.39 fC with DIV 1 ps early, -0.03 fC with REF 1 ps early). At ff it goes from -0.38 fC at 0 ps to -0.14 fC with REF 1 ps early and 0.32 fC at 3 ps.
