# PFD: reset before the pump saw the pulse

With the NAND reset fed from the flip-flops' internal state, UP and DN were only 3 to 10 ps wide, with 2.8 ps of overlap, so the reset finished before the pulses reached full swing at the pump's switches. That is a dead zone.

Fix: the NAND takes UP and DN as they arrive at the pump's switches, so the reset can't start before both are full swing there. The overlap is now 23 ps at tt, 30.6 ps at ss and 18.1 ps at ff (pfd_overlap), and pfd_deadzone shows a proportional charge down to 1 ps at ff.
