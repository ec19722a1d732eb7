# Model bench: a kick on RINGOUT's edge at ss ran into the next kick

With 8 kicks a node, 5 cycles apart, the model bench stopped at ss with "kick 20 comes before kick 19 has settled" (signoff sim of the model bench at ss, band 9). No row of the model was printed.

Cause: at ss the kick deck's ring ran 0.25% faster than the oscillator deck's period that spaces the kicks, so the kicks' phases drifted against RINGOUT's edges. Kick 19 landed 0.1% of a cycle after a rising edge of RINGOUT, and the fit's last edge after it (two settling edges and three fitted ones, about five cycles on) fell behind kick 20, 5 cycles later. The check in the fit stopped the run, as it should. With 14 kicks a node the phases had missed that spot at ss by chance.

Fix: the kicks are 6 cycles apart, which leaves a whole cycle between the last fitted edge and the next kick whatever the phase. The kick run grows by about a sixth.
