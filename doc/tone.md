# Supply tone on the whole loop

The row `supply_tone_ps` asks how far a tone on VDD moves CLKOUT with every block on transistors and the loop closed. We run the transistor deck of the loop bench twice from lock, once clean and once with two 10 mV peak tones added to VDD, and time CLKOUT's rising edges of one run against the other. The tones sit at the model's closed-loop bandwidth at the corner and at three times it (11.25 and 33.75 MHz at tt), where the loop removes little of a ring frequency error. Every block of the PLL hangs off the toned VDD, and so do EN, PSEL and S0, which the deck ties to it. REF's two drivers keep a supply of their own, so the reference stays clean. The tones are a PWL on the deck's own VDD source with a point every 0.25 ns, because extra sources in series changed the operating point at ff (see the note on the tone bench's operating point at ff).

Both runs start as the loop bench's ten-cycle run does. The ring is held at STEP 0 in the loop's own deck to preset the control, a 5 ns timing run finds DIV's first edge, and REF is placed 20 ps ahead of it. They then run 40 REF cycles (about 161 ns) side by side, one ngspice each, with the corner's step (2.5 ps, 2 ps at ff). Both use the same integration method. If either stops on "timestep too small", both are run again with the next one.

The edges pair by count, because both runs start from the same operating point and a tone at ff can move an edge by more than half a period. From 40 ns on, the shift of each toned edge is fitted by least squares with a constant, a slope, and a sine and cosine at each tone. The peak deviation at a tone is the magnitude of its sine and cosine pair, and `supply_tone_ps` is the larger of the two. The first 40 ns are left out because they hold the tones' own start, which the loop takes out over a few of its time constants, and the correction of the 20 ps lead.

The model's figure beside it is the supply bench's, every path summed coherently for 10 mV at the same two frequencies (`make supply` describes the paths). The ratio shows how far the transistor loop is from the model.

## Results

`make tone CORNER=ss` (or tt, ff) writes its corner's row here, and the sign-off runs tt alone. Circuits are schematic with 0.15 fF on every local net. The rows on 6b946f6 are the baseline without a regulator, run on that revision's circuits with the bench not yet committed. The tt row comes from `signoff sim signoff/dahtex.toml tone --corner tt` and the ff row from `make tone CORNER=ff`. The ss row was made by `make tone CORNER=ss` with the bench's first form, the tones from sources in series with VDD, which gave 42.35 and 17.19 ps at tt against the PWL's 42.32 and 17.17 ps.

| Corner | Revision | Tones, MHz | Transistors, ps peak | Model, ps peak | Transistors over model | Fit floor, ps | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 6b946f6's circuits, no regulator | 11.25 / 33.75 | 42.32 / 17.17 | 47.4 / 18.6 | 0.89 / 0.92 | 0.060 | 13.9 |
| ss | 6b946f6's circuits, no regulator | 11.48 / 34.43 | 41.70 / 17.29 | 46.8 / 18.3 | 0.89 / 0.95 | 0.049 | 14.3 |
| ff | 6b946f6's circuits, no regulator | 11.44 / 34.33 | 59.70 / 23.00 | 65.8 / 25.0 | 0.91 / 0.92 | 0.112 | 17.0 |
| tt | 0bea655, CI's run | 11.25 / 33.74 | 7.93 / 3.90 | 8.73 / 4.02 | 0.91 / 0.97 | 0.069 | 14.4 |
| ss | 0bea655, `make tone` | 12.04 / 36.11 | 16.48 / 6.66 | 18.5 / 7.4 | 0.89 / 0.90 | 0.186 | 15.9 |
| ff | 0bea655, `make tone` | 11.45 / 34.34 | 5.68 / 3.15 | 5.7 / 3.0 | 1.00 / 1.06 | 0.060 | 20.4 |

The first three rows are the baseline without the ring's regulator, and the last three carry it. `make tone` writes its corner's row over the first row of that corner, so the table was put back together by hand after the runs of 0bea655.

At ss the clean run's phase error goes from 18.3 ps to -19.4 ps and is still -13.4 ps after 40 cycles. This is the slow R·C1 tail of a preset that misses the ring by a few hundredths of a percent at ss, which the loop's note on the ss preset describes. The drift is common to both runs, and the fit's constant and slope take it up.

The fit floor is the standard error of the larger tone's magnitude, taken from the fit's residual as if it were white. The choice of window moves the figure by more than that, by up to 2% at tt (see the note on the tone bench's window).

## Resolution and cost

We checked the floor at tt on the circuits of 6b946f6 (bench uncommitted) with the PWL in place at zero amplitude, against the clean run. It fitted to 0.058 ps at 11.25 MHz and 0.013 ps at 33.75 MHz, with 0.036 ps rms left over. This is the integration's own scatter, because the PWL's corners every 0.25 ns move the time steps of one run against the other. It is far below the 0.5 ps that a regulated loop needs. The bench's first form, whose series sources set no time steps, fitted to 0.0011 and 0.0004 ps the same way.

With 1 mV tones the same run gave 4.11 and 1.72 ps, against 42.35 and 17.19 ps for 10 mV. The loop is linear within 3% at these levels, and the fit's residual fell in proportion (0.076 against 0.78 ps rms), so the residual is the tones' own sidebands at the reference rate and not noise. A loop that moves a few ps is resolved to a few hundredths of a ps.

Under `signoff sim` at tt the bench took 13.9 CPU minutes and 7.2 minutes of wall time on this machine (an 8-core EPYC shared with other runs), of which the two 161 ns runs took 6.2 minutes side by side. With more runs beside it the same bench took 16.0 CPU minutes and 8.6 minutes. The preset and the model's paths take about 1.5 CPU minutes of the total. At ff the operating points need `noopiter` and the step is 2 ps, and `make tone CORNER=ff` took 17.0 CPU minutes. The bench's time-out is 40 minutes, so it stays within half of it even if its two runs went one after the other.
