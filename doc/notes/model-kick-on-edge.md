# Model bench: a kick centred on RINGOUT's edge took the ISF's sign wrong

At tt at N = 28 (band 12) and at ss at N = 20 (band 17), RINGOUT's ISF came out about 10% smaller in rms than that of R2 and R3, which carry nearly the same load. Both were model bench runs by hand that kicked all three nodes at each of the three N's bands.

Cause: one of RINGOUT's twelve kicks landed 1.2 ps after RINGOUT's own rising edge (6.23 rad). A kick's charge flows for 2 ps before its centre, so that edge had already moved by part of the shift, but the fit took it as the last undisturbed edge before the kick. At tt the kick read -1.0e13 rad/C where its neighbours read +3.9e13 and +3.1e13, and the interpolated ISF lost a lobe. The kicks on R2 and R3 are fitted on RINGOUT's edges too, so they meet the same trap a third of a cycle from their own edges.

Fix: an edge that lies less than half a kick's length (2 ps) before the kick's centre is left out of the fit, as the settling edges after it are. The phase is still taken from the undisturbed edge before it. With the same transients refitted:

| Run (model, schematic stage noise) | RINGOUT rms ISF before | after | R2 | R3 | Ring L(1 MHz) before | after |
|---|---|---|---|---|---|---|
| tt, N = 28, band 12 | 2.089e13 | 2.320e13 | 2.314e13 | 2.319e13 | -85.02 dBc/Hz | -84.70 dBc/Hz |
| ss, N = 20, band 17 | 1.886e13 | 2.219e13 | 2.218e13 | 2.223e13 | -85.86 dBc/Hz | -85.44 dBc/Hz |

The other seven bands at tt, ss and ff had no kick in that window and did not change. The run at N = 25 that CI judged had none either.
