# Loop bench: the ten-cycle run's correction needs a larger starting error

The ten-cycle run on transistors starts in lock with DIV behind REF and must show a correction of the right sign: the integrated control's move is set against the mean phase error of the cycles, and a mean under 2 ps shows no sign and fails the run.

## Cause

With the V2I whose halves follow the ring reference, a start 10 ps behind was taken through zero within about five cycles, so the mean of the ten errors was 2.1 ps at tt (9.7 ps first, -1.6 ps last) and 1.7 ps at tt with doubled wire loads, where `make wires` stopped on it.

## Fix

DIV now starts 20 ps behind. By hand on c20d56e's benches the mean error is 6.2 ps at tt and 10.6 ps at ff, with the same held cycles and model comparison. The spur of the ten cycles rose from -55.7 to -48.7 dBc at tt and to -42.4 dBc at ff, because the window holds the larger correction. That is still 10 dB inside the -32 dBc row and 7 dB inside the stretch.
