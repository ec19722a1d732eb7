# Tone bench: run length and fit window

The tone bench's cost is almost all in its two transistor runs, about 0.40 CPU minutes for every 10 ns of each at tt. To keep the row near 15 CPU minutes, the runs are 40 REF cycles long (about 161 ns) and the fit starts at 40 ns. To choose these we ran 60 cycles (240 ns) once and fitted the same edges over different windows.

The run was `python3 bench/tone.py --corner tt --cycles 60`, uncommitted on 6b946f6 (the circuits of 6b946f6 without a regulator, schematic, 0.15 fF wires). It took 20.7 CPU minutes. The tones were 11.25 and 33.75 MHz at 10 mV each, from sources in series with VDD, the bench's first form.

| Fit window, ns | 11.25 MHz, ps peak | 33.75 MHz, ps peak | Residual, ps rms |
|---|---|---|---|
| 20 to 165 | 43.28 | 16.61 | 2.42 |
| 30 to 165 | 42.82 | 17.05 | 1.28 |
| 40 to 165 | 42.29 | 17.22 | 0.78 |
| 40 to 245 | 42.14 | 17.10 | 0.80 |
| 60 to 245 | 41.87 | 16.98 | 0.65 |
| 80 to 245 | 41.84 | 17.02 | 0.64 |

From 20 ns the tones' start still shows and the residual triples. From 40 ns the figures settle within about 1% of the longest window, although the first DIV cycle of the window still keeps 2.2 ps of the start in the residual. The row uses that window. The remaining residual is mostly sidebands of the reference rate (peaks near 233, 243, 258 and 263 MHz in the residual's spectrum), which the tones put on the pump's pulses and which are orthogonal to the fit. A longer run would move the row by under 0.5 ps at today's 42 ps and by far less at a regulated loop's few ps, and a run from 60 ns to 245 ns would cost about 21 CPU minutes.

The figures agree with the architecture's baseline of the ten-cycle deck run 400 ns from lock (44.6 ps at 10 MHz and 18.9 ps at 30 MHz at tt), given that the tones here lie a little higher in frequency.
